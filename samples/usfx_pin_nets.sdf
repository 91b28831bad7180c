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
        (IOPATH A X (117.030::579.379) (105.609::485.867))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_315um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (132.005::967.645) (111.207::652.815))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_155um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (98.457::555.319) (149.497::548.077))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_315um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (113.074::944.561) (158.062::716.450))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_75um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (106.245::567.395) (104.854::362.928))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_155um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (112.166::973.191) (86.144::449.985))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_430um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (158.129::578.412) (130.996::335.835))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_865um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (186.327::869.163) (126.651::348.731))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_485um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (143.071::569.267) (109.965::428.381))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_970um)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (166.841::836.335) (115.441::512.092))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_155um_one_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (117.031::579.379) (102.759::485.867))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_315um_one_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (131.931::968.115) (97.460::652.702))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_155um_one_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (98.455::555.319) (144.515::548.077))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_315um_one_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (113.217::944.796) (136.613::716.564))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_75um_one_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (106.253::567.509) (104.865::362.899))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_155um_one_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (112.184::972.956) (84.264::449.985))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_430um_one_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (158.012::578.624) (130.659::335.835))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_865um_one_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (185.448::870.570) (123.904::348.790))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_485um_one_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (142.871::569.474) (108.937::428.448))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_970um_one_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (165.680::839.232) (110.178::512.689))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_85um_two_near)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (85.623::565.318) (100.464::490.099))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_175um_two_near)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (78.270::948.782) (99.407::678.701))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_85um_two_near)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (70.117::541.182) (145.974::552.204))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_175um_two_near)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (62.760::925.114) (143.593::741.340))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_40um_two_near)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (81.216::545.195) (85.751::360.992))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_85um_two_near)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (71.721::946.322) (86.269::454.408))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_240um_two_near)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (119.233::584.780) (128.150::339.983))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_485um_two_near)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (123.978::903.726) (126.961::357.767))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_285um_two_near)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (104.941::591.379) (105.632::473.793))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_570um_two_near)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (108.337::896.753) (104.069::619.327))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_85um_two_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (85.621::565.446) (101.002::490.099))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE drv_inputiso0p_1_175um_two_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (78.244::948.782) (102.929::678.829))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_85um_two_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (70.117::541.182) (146.798::552.204))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
    (INSTANCE drv_inputiso1p_1_175um_two_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (62.739::925.114) (149.535::741.340))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_40um_two_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (81.213::545.195) (85.915::360.992))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE drv_isobufsrc_1_85um_two_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (71.716::946.322) (86.358::454.408))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_240um_two_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (119.202::584.659) (128.271::339.983))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
    (INSTANCE drv_isobufsrc_8_485um_two_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (123.628::903.962) (128.799::357.810))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_285um_two_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (104.844::591.504) (107.607::473.876))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_4")
    (INSTANCE drv_clkbufkapwr_4_570um_two_far)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (107.649::897.713) (113.080::619.636))
      )
    )
  )
  (CELL
    (CELLTYPE "usfx_pin_nets")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT drv_inputiso0p_1_155um/X rcv_inputiso0p_1_155um/D (0.800::4.447) (0.003::3.746))
        (INTERCONNECT drv_inputiso0p_1_315um/X rcv_inputiso0p_1_315um/D (2.452::17.489) (0.018::15.134))
        (INTERCONNECT drv_inputiso1p_1_155um/X rcv_inputiso1p_1_155um/D (0.812::4.443) (0.005::3.795))
        (INTERCONNECT drv_inputiso1p_1_315um/X rcv_inputiso1p_1_315um/D (2.522::17.484) (0.021::15.207))
        (INTERCONNECT drv_isobufsrc_1_75um/X rcv_isobufsrc_1_75um/D (0.239::1.113) (0.306::0.921))
        (INTERCONNECT drv_isobufsrc_1_155um/X rcv_isobufsrc_1_155um/D (0.624::4.429) (0.009::3.754))
        (INTERCONNECT drv_isobufsrc_8_430um/X rcv_isobufsrc_8_430um/D (5.019::31.626) (4.750::14.951))
        (INTERCONNECT drv_isobufsrc_8_865um/X rcv_isobufsrc_8_865um/D (17.860::122.856) (10.696::51.895))
        (INTERCONNECT drv_clkbufkapwr_4_485um/X rcv_clkbufkapwr_4_485um/D (6.885::40.352) (1.278::23.265))
        (INTERCONNECT drv_clkbufkapwr_4_970um/X rcv_clkbufkapwr_4_970um/D (24.033::154.683) (1.950::86.322))
        (INTERCONNECT drv_inputiso0p_1_155um_one_far/X rcv_inputiso0p_1_155um_one_far/D (0.798::4.447) (0.001::3.746))
        (INTERCONNECT drv_inputiso0p_1_315um_one_far/X rcv_inputiso0p_1_315um_one_far/D (2.554::17.499) (0.011::15.129))
        (INTERCONNECT drv_inputiso1p_1_155um_one_far/X rcv_inputiso1p_1_155um_one_far/D (0.818::4.443) (0.006::3.795))
        (INTERCONNECT drv_inputiso1p_1_315um_one_far/X rcv_inputiso1p_1_315um_one_far/D (2.526::17.489) (0.009::15.212))
        (INTERCONNECT drv_isobufsrc_1_75um_one_far/X rcv_isobufsrc_1_75um_one_far/D (0.239::1.113) (0.306::0.921))
        (INTERCONNECT drv_isobufsrc_1_155um_one_far/X rcv_isobufsrc_1_155um_one_far/D (0.623::4.428) (0.025::3.754))
        (INTERCONNECT drv_isobufsrc_8_430um_one_far/X rcv_isobufsrc_8_430um_one_far/D (5.197::31.645) (5.431::14.951))
        (INTERCONNECT drv_isobufsrc_8_865um_one_far/X rcv_isobufsrc_8_865um_one_far/D (19.036::123.126) (15.315::51.975))
        (INTERCONNECT drv_clkbufkapwr_4_485um_one_far/X rcv_clkbufkapwr_4_485um_one_far/D (7.181::40.376) (2.684::23.277))
        (INTERCONNECT drv_clkbufkapwr_4_970um_one_far/X rcv_clkbufkapwr_4_970um_one_far/D (25.706::155.416) (10.497::86.565))
        (INTERCONNECT drv_inputiso0p_1_85um_two_near/X rcv_inputiso0p_1_85um_two_near/D (0.199::2.351) (0.001::2.091))
        (INTERCONNECT drv_inputiso0p_1_175um_two_near/X rcv_inputiso0p_1_175um_two_near/D (0.316::9.434) (0.001::8.938))
        (INTERCONNECT drv_inputiso1p_1_85um_two_near/X rcv_inputiso1p_1_85um_two_near/D (0.276::2.349) (0.001::2.117))
        (INTERCONNECT drv_inputiso1p_1_175um_two_near/X rcv_inputiso1p_1_175um_two_near/D (0.605::9.425) (0.001::8.953))
        (INTERCONNECT drv_isobufsrc_1_40um_two_near/X rcv_isobufsrc_1_40um_two_near/D (0.084::0.563) (0.001::0.481))
        (INTERCONNECT drv_isobufsrc_1_85um_two_near/X rcv_isobufsrc_1_85um_two_near/D (0.189::2.349) (0.000::2.096))
        (INTERCONNECT drv_isobufsrc_8_240um_two_near/X rcv_isobufsrc_8_240um_two_near/D (1.186::17.532) (0.002::8.766))
        (INTERCONNECT drv_isobufsrc_8_485um_two_near/X rcv_isobufsrc_8_485um_two_near/D (3.399::68.885) (0.016::29.303))
        (INTERCONNECT drv_clkbufkapwr_4_285um_two_near/X rcv_clkbufkapwr_4_285um_two_near/D (1.496::24.473) (0.002::17.668))
        (INTERCONNECT drv_clkbufkapwr_4_570um_two_near/X rcv_clkbufkapwr_4_570um_two_near/D (4.088::93.619) (0.029::69.085))
        (INTERCONNECT drv_inputiso0p_1_85um_two_far/X rcv_inputiso0p_1_85um_two_far/D (0.202::2.352) (0.002::2.091))
        (INTERCONNECT drv_inputiso0p_1_175um_two_far/X rcv_inputiso0p_1_175um_two_far/D (0.345::9.434) (0.003::8.941))
        (INTERCONNECT drv_inputiso1p_1_85um_two_far/X rcv_inputiso1p_1_85um_two_far/D (0.276::2.349) (0.001::2.117))
        (INTERCONNECT drv_inputiso1p_1_175um_two_far/X rcv_inputiso1p_1_175um_two_far/D (0.631::9.425) (0.002::8.953))
        (INTERCONNECT drv_isobufsrc_1_40um_two_far/X rcv_isobufsrc_1_40um_two_far/D (0.084::0.563) (0.002::0.481))
        (INTERCONNECT drv_isobufsrc_1_85um_two_far/X rcv_isobufsrc_1_85um_two_far/D (0.192::2.349) (0.001::2.096))
        (INTERCONNECT drv_isobufsrc_8_240um_two_far/X rcv_isobufsrc_8_240um_two_far/D (1.238::17.526) (0.027::8.766))
        (INTERCONNECT drv_isobufsrc_8_485um_two_far/X rcv_isobufsrc_8_485um_two_far/D (3.871::68.909) (0.031::29.329))
        (INTERCONNECT drv_clkbufkapwr_4_285um_two_far/X rcv_clkbufkapwr_4_285um_two_far/D (1.627::24.482) (0.001::17.677))
        (INTERCONNECT drv_clkbufkapwr_4_570um_two_far/X rcv_clkbufkapwr_4_570um_two_far/D (4.961::93.753) (0.003::69.152))
      )
    )
  )
)
