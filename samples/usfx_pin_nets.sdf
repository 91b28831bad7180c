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
        (IOPATH A X (112.848::583.848) (150.395::482.496))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_285um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (115.608::978.359) (152.433::639.685))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (85.388::552.436) (219.006::570.368))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_285um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (91.446::947.008) (221.743::730.079))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_70um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (115.571::588.381) (130.533::377.081))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (118.071::990.616) (131.458::455.165))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_430um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (138.983::507.815) (144.952::343.825))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_865um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (165.985::742.052) (145.701::353.911))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_525um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (134.291::563.627) (135.026::453.156))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_1055um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (161.873::823.455) (137.960::543.404))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_inputiso0p_1_140um/X rcv_inputiso0p_1_140um/D (0.239::3.641) (0.218::3.186))
        (INTERCONNECT drv_inputiso0p_1_285um/X rcv_inputiso0p_1_285um/D (0.541::14.385) (0.496::12.950))
        (INTERCONNECT drv_inputiso1p_1_140um/X rcv_inputiso1p_1_140um/D (0.246::3.641) (0.224::3.237))
        (INTERCONNECT drv_inputiso1p_1_285um/X rcv_inputiso1p_1_285um/D (0.597::14.389) (0.494::13.020))
        (INTERCONNECT drv_isobufsrc_1_70um/X rcv_isobufsrc_1_70um/D (0.126::0.970) (0.105::0.834))
        (INTERCONNECT drv_isobufsrc_1_140um/X rcv_isobufsrc_1_140um/D (0.257::3.619) (0.221::3.192))
        (INTERCONNECT drv_isobufsrc_8_430um/X rcv_isobufsrc_8_430um/D (2.225::32.145) (0.768::14.776))
        (INTERCONNECT drv_isobufsrc_8_865um/X rcv_isobufsrc_8_865um/D (10.550::124.464) (1.933::48.584))
        (INTERCONNECT drv_clkbufkapwr_4_525um/X rcv_clkbufkapwr_4_525um/D (3.707::47.907) (1.015::29.629))
        (INTERCONNECT drv_clkbufkapwr_4_1055um/X rcv_clkbufkapwr_4_1055um/D (15.615::184.805) (2.599::111.599))
      )
    )
  )
)
