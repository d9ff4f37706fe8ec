* Ideal frame sweep as sources, written by frames_make.tcl
Vdd vdd 0 1.2
Vtf tf 0 PWL(0.0000u 0.0 5.9995u 0.0 6.0005u 1.2 13.9995u 1.2 14.0005u 0.0 197.9995u 0.0 198.0005u 1.2 198.4995u 1.2 198.5005u 0.0 389.9995u 0.0 390.0005u 1.2 390.9995u 1.2 391.0005u 0.0 581.9995u 0.0 582.0005u 1.2 583.9995u 1.2 584.0005u 0.0 773.9995u 0.0 774.0005u 1.2 776.9995u 1.2 777.0005u 0.0 965.9995u 0.0 966.0005u 1.2 969.9995u 1.2 970.0005u 0.0 1157.9995u 0.0 1158.0005u 1.2 1162.9995u 1.2 1163.0005u 0.0 1349.9995u 0.0 1350.0005u 1.2 1355.9995u 1.2 1356.0005u 0.0 1541.9995u 0.0 1542.0005u 1.2 1548.9995u 1.2 1549.0005u 0.0 1733.9995u 0.0 1734.0005u 1.2 1741.9995u 1.2 1742.0005u 0.0)
Vtst tst 0 PWL(0.0000u 0.0 13.9995u 0.0 14.0005u 1.2 146.9995u 1.2 147.0005u 0.0 198.4995u 0.0 198.5005u 1.2 211.4995u 1.2 211.5005u 0.0 390.9995u 0.0 391.0005u 1.2 411.9995u 1.2 412.0005u 0.0 583.9995u 0.0 584.0005u 1.2 620.9995u 1.2 621.0005u 0.0 776.9995u 0.0 777.0005u 1.2 829.9995u 1.2 830.0005u 0.0 969.9995u 0.0 970.0005u 1.2 1038.9995u 1.2 1039.0005u 0.0 1162.9995u 0.0 1163.0005u 1.2 1247.9995u 1.2 1248.0005u 0.0 1355.9995u 0.0 1356.0005u 1.2 1456.9995u 1.2 1457.0005u 0.0 1548.9995u 0.0 1549.0005u 1.2 1665.9995u 1.2 1666.0005u 0.0 1741.9995u 0.0 1742.0005u 1.2 1874.9995u 1.2 1875.0005u 0.0)
Rtst tst 0 1meg
Xdut tf dut
.subckt dut in
Vcmp cmp 0 PWL(0.0000u 0.0 146.9995u 0.0 147.0005u 1.2 192.9995u 1.2 193.0005u 0.0 211.4995u 0.0 211.5005u 1.2 384.9995u 1.2 385.0005u 0.0 411.9995u 0.0 412.0005u 1.2 576.9995u 1.2 577.0005u 0.0 620.9995u 0.0 621.0005u 1.2 768.9995u 1.2 769.0005u 0.0 829.9995u 0.0 830.0005u 1.2 960.9995u 1.2 961.0005u 0.0 1038.9995u 0.0 1039.0005u 1.2 1152.9995u 1.2 1153.0005u 0.0 1247.9995u 0.0 1248.0005u 1.2 1344.9995u 1.2 1345.0005u 0.0 1456.9995u 0.0 1457.0005u 1.2 1536.9995u 1.2 1537.0005u 0.0 1665.9995u 0.0 1666.0005u 1.2 1728.9995u 1.2 1729.0005u 0.0 1874.9995u 0.0 1875.0005u 1.2)
Rcmp cmp in 1meg
.ends
.tran 100n 1920u 0 100n
.control
run
set numdgt = 12
set wr_singlescale
set wr_vecnames
wrdata frames.dat v(vdd) v(tf) v(tst) v(xdut.cmp)
.endc
.end
