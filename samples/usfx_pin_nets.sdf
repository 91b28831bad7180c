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
        (IOPATH A X (108.416::583.848) (114.341::482.496))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_285um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (118.135::978.359) (113.215::639.685))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (87.020::552.436) (169.984::570.368))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_285um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (97.253::947.008) (173.089::730.079))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_70um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (95.071::588.381) (107.250::377.081))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (96.620::990.616) (95.927::455.165))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_430um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (138.405::507.815) (132.897::343.825))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_865um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (161.876::742.052) (129.507::353.911))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_525um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (133.472::563.627) (117.035::453.156))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_1055um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (155.079::823.455) (128.004::543.404))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_inputiso0p_1_140um/X rcv_inputiso0p_1_140um/D (0.579::3.641) (0.028::3.186))
        (INTERCONNECT drv_inputiso0p_1_285um/X rcv_inputiso0p_1_285um/D (1.745::14.385) (0.002::12.950))
        (INTERCONNECT drv_inputiso1p_1_140um/X rcv_inputiso1p_1_140um/D (0.616::3.641) (0.004::3.237))
        (INTERCONNECT drv_inputiso1p_1_285um/X rcv_inputiso1p_1_285um/D (1.766::14.389) (0.004::13.020))
        (INTERCONNECT drv_isobufsrc_1_70um/X rcv_isobufsrc_1_70um/D (0.193::0.970) (0.175::0.834))
        (INTERCONNECT drv_isobufsrc_1_140um/X rcv_isobufsrc_1_140um/D (0.460::3.619) (0.002::3.192))
        (INTERCONNECT drv_isobufsrc_8_430um/X rcv_isobufsrc_8_430um/D (4.883::32.145) (3.379::14.776))
        (INTERCONNECT drv_isobufsrc_8_865um/X rcv_isobufsrc_8_865um/D (17.429::124.464) (3.194::48.584))
        (INTERCONNECT drv_clkbufkapwr_4_525um/X rcv_clkbufkapwr_4_525um/D (7.321::47.907) (0.003::29.629))
        (INTERCONNECT drv_clkbufkapwr_4_1055um/X rcv_clkbufkapwr_4_1055um/D (25.692::184.805) (0.141::111.599))
      )
    )
  )
)
