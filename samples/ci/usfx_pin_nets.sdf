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
    (INSTANCE drv_inputiso0p_1_155um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (177.014::578.333) (261.685::485.867))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_155um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (153.530::554.387) (298.387::548.136))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_75um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (158.553::566.708) (241.773::363.303))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_430um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (236.683::577.987) (278.599::335.252))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_485um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (242.415::568.751) (256.144::429.259))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_75um_one_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (158.530::566.708) (241.717::363.303))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_40um_two_near)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (128.275::544.340) (225.401::361.302))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_40um_two_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (128.265::544.340) (224.969::361.302))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_inputiso0p_1_155um/X rcv_inputiso0p_1_155um/D (0.804::4.435) (0.007::3.746))
        (INTERCONNECT drv_inputiso1p_1_155um/X rcv_inputiso1p_1_155um/D (0.866::4.433) (0.045::3.797))
        (INTERCONNECT drv_isobufsrc_1_75um/X rcv_isobufsrc_1_75um/D (0.265::1.111) (0.317::0.925))
        (INTERCONNECT drv_isobufsrc_8_430um/X rcv_isobufsrc_8_430um/D (5.190::31.589) (4.415::14.706))
        (INTERCONNECT drv_clkbufkapwr_4_485um/X rcv_clkbufkapwr_4_485um/D (6.538::40.292) (0.063::23.424))
        (INTERCONNECT drv_isobufsrc_1_75um_one_far/X rcv_isobufsrc_1_75um_one_far/D (0.280::1.111) (0.313::0.925))
        (INTERCONNECT drv_isobufsrc_1_40um_two_near/X rcv_isobufsrc_1_40um_two_near/D (0.077::0.562) (0.001::0.482))
        (INTERCONNECT drv_isobufsrc_1_40um_two_far/X rcv_isobufsrc_1_40um_two_far/D (0.077::0.562) (0.001::0.482))
      )
    )
  )
)
