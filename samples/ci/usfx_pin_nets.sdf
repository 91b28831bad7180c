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
        (IOPATH A X (178.546::583.010) (308.845::482.605))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_140um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (150.816::551.605) (367.182::570.372))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_70um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (173.798::587.637) (282.726::377.420))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_430um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (223.112::507.701) (301.202::343.436))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_525um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (231.330::563.511) (288.530::454.389))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_inputiso0p_1_140um/X rcv_inputiso0p_1_140um/D (0.243::3.634) (0.222::3.190))
        (INTERCONNECT drv_inputiso1p_1_140um/X rcv_inputiso1p_1_140um/D (0.242::3.636) (0.222::3.236))
        (INTERCONNECT drv_isobufsrc_1_70um/X rcv_isobufsrc_1_70um/D (0.126::0.969) (0.106::0.836))
        (INTERCONNECT drv_isobufsrc_8_430um/X rcv_isobufsrc_8_430um/D (1.676::32.136) (0.797::14.585))
        (INTERCONNECT drv_clkbufkapwr_4_525um/X rcv_clkbufkapwr_4_525um/D (2.778::47.894) (1.031::29.883))
      )
    )
  )
)
