(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "two_inst")
  (VENDOR "Usfx")
  (PROGRAM "usfx-tests")
  (VERSION "0.1")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "usfx_isobufsrc_1")
    (INSTANCE u_drv)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (70.000::90.000) (85.000::110.000))
        (IOPATH SLEEP X (60.000::80.000) (40.000::55.000))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_inputisolatch_1")
    (INSTANCE u_rcv)
    (DELAY
      (ABSOLUTE
        (IOPATH D Q (260.000::280.000) (290.000::305.000))
        (IOPATH (posedge SLEEP_B) Q (300.000::320.000) (330.000::345.000))
      )
    )
  )
  (CELL
    (CELLTYPE "two_inst")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT u_drv/X u_rcv/D (4.000::9.000) (5.000::11.000))
      )
    )
  )
)
