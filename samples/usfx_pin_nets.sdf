(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "usfx_pin_nets")
  (VENDOR "Usfx")
  (PROGRAM "Usfx")
  (VERSION "0.1")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_100um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (116.740::761.435) (130.815::410.976))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_180um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (119.681::1219.232) (131.860::498.911))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_100um/X rcv_100um/D (0.191::1.907) (0.152::1.658))
        (INTERCONNECT drv_180um/X rcv_180um/D (0.349::5.862) (0.291::5.232))
      )
    )
  )
)
