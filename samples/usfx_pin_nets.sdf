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
    (INSTANCE drv_inputiso0p_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (112.783::583.828) (150.444::482.503))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_285um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (115.547::978.345) (152.487::639.696))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (85.288::552.423) (219.045::570.372))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_285um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (91.350::947.001) (221.796::730.078))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_70um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (115.486::588.362) (130.571::377.074))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (117.992::990.605) (131.497::455.160))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_430um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (138.973::507.788) (145.022::343.834))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_865um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (165.971::742.023) (145.789::353.904))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_525um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (134.293::563.613) (135.067::453.153))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_1055um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (161.876::823.444) (138.006::543.404))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_inputiso0p_1_140um/X rcv_inputiso0p_1_140um/D (0.244::3.641) (0.223::3.188))
        (INTERCONNECT drv_inputiso0p_1_285um/X rcv_inputiso0p_1_285um/D (0.535::14.388) (0.491::12.949))
        (INTERCONNECT drv_inputiso1p_1_140um/X rcv_inputiso1p_1_140um/D (0.242::3.643) (0.222::3.236))
        (INTERCONNECT drv_inputiso1p_1_285um/X rcv_inputiso1p_1_285um/D (0.598::14.389) (0.495::13.019))
        (INTERCONNECT drv_isobufsrc_1_70um/X rcv_isobufsrc_1_70um/D (0.125::0.971) (0.106::0.833))
        (INTERCONNECT drv_isobufsrc_1_140um/X rcv_isobufsrc_1_140um/D (0.259::3.619) (0.221::3.190))
        (INTERCONNECT drv_isobufsrc_8_430um/X rcv_isobufsrc_8_430um/D (2.202::32.145) (0.787::14.767))
        (INTERCONNECT drv_isobufsrc_8_865um/X rcv_isobufsrc_8_865um/D (10.543::124.464) (1.936::48.556))
        (INTERCONNECT drv_clkbufkapwr_4_525um/X rcv_clkbufkapwr_4_525um/D (3.695::47.908) (1.024::29.628))
        (INTERCONNECT drv_clkbufkapwr_4_1055um/X rcv_clkbufkapwr_4_1055um/D (15.610::184.805) (2.598::111.598))
      )
    )
  )
)
