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
    (INSTANCE drv_160um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (118.955::1105.025) (131.601::477.083))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_100um/X rcv_100um/D (0.191::1.907) (0.152::1.658))
        (INTERCONNECT drv_160um/X rcv_160um/D (0.309::4.673) (0.255::4.149))
      )
    )
  )
)
