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
        (IOPATH A X (178.590::583.031) (308.824::482.598))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (150.880::551.618) (367.161::570.368))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_70um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (173.837::587.656) (282.702::377.427))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_430um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (223.151::507.727) (301.126::343.426))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_525um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (231.345::563.525) (288.520::454.392))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_inputiso0p_1_140um/X rcv_inputiso0p_1_140um/D (0.242::3.633) (0.228::3.188))
        (INTERCONNECT drv_inputiso1p_1_140um/X rcv_inputiso1p_1_140um/D (0.244::3.635) (0.221::3.237))
        (INTERCONNECT drv_isobufsrc_1_70um/X rcv_isobufsrc_1_70um/D (0.123::0.969) (0.107::0.837))
        (INTERCONNECT drv_isobufsrc_8_430um/X rcv_isobufsrc_8_430um/D (1.677::32.136) (0.788::14.594))
        (INTERCONNECT drv_clkbufkapwr_4_525um/X rcv_clkbufkapwr_4_525um/D (2.784::47.893) (1.035::29.884))
      )
    )
  )
)
