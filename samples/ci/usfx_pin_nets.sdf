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
        (IOPATH A X (162.244::583.031) (263.823::482.598))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (135.581::551.618) (316.903::570.368))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_70um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (142.822::587.656) (246.377::377.427))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_430um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (219.763::507.727) (285.327::343.426))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_525um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (227.353::563.525) (268.870::454.392))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_inputiso0p_1_140um/X rcv_inputiso0p_1_140um/D (0.556::3.633) (0.004::3.188))
        (INTERCONNECT drv_inputiso1p_1_140um/X rcv_inputiso1p_1_140um/D (0.592::3.635) (0.002::3.237))
        (INTERCONNECT drv_isobufsrc_1_70um/X rcv_isobufsrc_1_70um/D (0.216::0.969) (0.090::0.837))
        (INTERCONNECT drv_isobufsrc_8_430um/X rcv_isobufsrc_8_430um/D (4.997::32.136) (2.825::14.594))
        (INTERCONNECT drv_clkbufkapwr_4_525um/X rcv_clkbufkapwr_4_525um/D (6.638::47.893) (0.033::29.884))
      )
    )
  )
)
