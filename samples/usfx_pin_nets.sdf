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
        (IOPATH A X (113.093::583.885) (150.241::482.527))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_285um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (115.775::978.384) (152.284::639.704))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (85.583::552.481) (218.873::570.386))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_285um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (91.689::947.042) (221.604::730.085))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_70um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (115.708::588.414) (130.416::377.121))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (118.223::990.650) (131.341::455.200))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_525um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (145.110::563.539) (144.826::347.351))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_1055um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (176.730::828.896) (145.859::355.266))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_525um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (134.342::563.665) (134.898::453.191))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_1055um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (161.894::823.484) (137.880::543.429))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_inputiso0p_1_140um/X rcv_inputiso0p_1_140um/D (0.241::3.634) (0.218::3.186))
        (INTERCONNECT drv_inputiso0p_1_285um/X rcv_inputiso0p_1_285um/D (0.525::14.389) (0.494::12.953))
        (INTERCONNECT drv_inputiso1p_1_140um/X rcv_inputiso1p_1_140um/D (0.232::3.640) (0.219::3.237))
        (INTERCONNECT drv_inputiso1p_1_285um/X rcv_inputiso1p_1_285um/D (0.598::14.391) (0.494::13.022))
        (INTERCONNECT drv_isobufsrc_1_70um/X rcv_isobufsrc_1_70um/D (0.121::0.973) (0.104::0.832))
        (INTERCONNECT drv_isobufsrc_1_140um/X rcv_isobufsrc_1_140um/D (0.269::3.619) (0.220::3.181))
        (INTERCONNECT drv_isobufsrc_8_525um/X rcv_isobufsrc_8_525um/D (3.507::47.300) (1.160::20.820))
        (INTERCONNECT drv_isobufsrc_8_1055um/X rcv_isobufsrc_8_1055um/D (16.269::182.794) (2.526::68.525))
        (INTERCONNECT drv_clkbufkapwr_4_525um/X rcv_clkbufkapwr_4_525um/D (3.719::47.908) (1.085::29.631))
        (INTERCONNECT drv_clkbufkapwr_4_1055um/X rcv_clkbufkapwr_4_1055um/D (15.595::184.800) (2.543::111.603))
      )
    )
  )
)
