(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "usfx_pin_nets")
  (VENDOR "Usfx")
  (PROGRAM "Usfx")
  (VERSION "0.1")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_155um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (117.030::579.379) (105.609::485.867))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_315um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (132.005::967.645) (111.207::652.815))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_155um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (98.457::555.319) (149.497::548.077))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_315um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (113.074::944.561) (158.062::716.450))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_75um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (106.245::567.395) (104.854::362.928))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_155um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (112.166::973.191) (86.144::449.985))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_430um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (158.129::578.412) (130.996::335.835))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_865um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (186.327::869.163) (126.651::348.731))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_485um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (143.071::569.267) (109.965::428.381))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_970um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (166.841::836.335) (115.441::512.092))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_inputiso0p_1_155um/X rcv_inputiso0p_1_155um/D (0.800::4.447) (0.003::3.746))
        (INTERCONNECT drv_inputiso0p_1_315um/X rcv_inputiso0p_1_315um/D (2.452::17.489) (0.018::15.134))
        (INTERCONNECT drv_inputiso1p_1_155um/X rcv_inputiso1p_1_155um/D (0.812::4.443) (0.005::3.795))
        (INTERCONNECT drv_inputiso1p_1_315um/X rcv_inputiso1p_1_315um/D (2.522::17.484) (0.021::15.207))
        (INTERCONNECT drv_isobufsrc_1_75um/X rcv_isobufsrc_1_75um/D (0.239::1.113) (0.306::0.921))
        (INTERCONNECT drv_isobufsrc_1_155um/X rcv_isobufsrc_1_155um/D (0.624::4.429) (0.009::3.754))
        (INTERCONNECT drv_isobufsrc_8_430um/X rcv_isobufsrc_8_430um/D (5.019::31.626) (4.750::14.951))
        (INTERCONNECT drv_isobufsrc_8_865um/X rcv_isobufsrc_8_865um/D (17.860::122.856) (10.696::51.895))
        (INTERCONNECT drv_clkbufkapwr_4_485um/X rcv_clkbufkapwr_4_485um/D (6.885::40.352) (1.278::23.265))
        (INTERCONNECT drv_clkbufkapwr_4_970um/X rcv_clkbufkapwr_4_970um/D (24.033::154.683) (1.950::86.322))
      )
    )
  )
)
