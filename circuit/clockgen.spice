.subckt clockgen vdd vss clk reset bit bitb p1 p1b p1a p1ab p2 p2b p2a p2ab dacp dacpb dacn dacnb rst rstb dout

* clock input and tie cell
xclkin clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xclkbuf clkb vss vss vdd vdd clkt sky130_fd_sc_hd__inv_1
xtie vss vss vdd vdd high low sky130_fd_sc_hd__conb_1

* phase 1 core
xnor1 clkb fb2 vss vss vdd vdd x1 sky130_fd_sc_hd__nor2_1
xinv1 x1 vss vss vdd vdd x1b sky130_fd_sc_hd__inv_1

* advance of p1a over p1: the falling edge of x1 is held back by an inverter charging a mim load,
* about 1.5 ns at the fast corner and 4.4 ns at the slow one; a rising x1 passes quickly
xadv1 x1 vss vss vdd vdd a1 sky130_fd_sc_hd__inv_1
xcadv1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xadv1r a1 vss vss vdd vdd x1d sky130_fd_sc_hd__inv_1
xinv1d x1d vss vss vdd vdd x1db sky130_fd_sc_hd__inv_1

* p1 and p1a with complements, each through one gate and one driver so that the edges stay aligned
xn1 x1 x1d vss vss vdd vdd n1 sky130_fd_sc_hd__nor2_1
xm1 x1b x1db vss vss vdd vdd m1 sky130_fd_sc_hd__nand2_1
xn1a x1 low vss vss vdd vdd n1a sky130_fd_sc_hd__nor2_1
xm1a x1b high vss vss vdd vdd m1a sky130_fd_sc_hd__nand2_1
xdrv1 n1 vss vss vdd vdd p1 sky130_fd_sc_hd__clkinv_2
xdrv1b m1 vss vss vdd vdd p1b sky130_fd_sc_hd__clkinv_2
xdrv1a n1a vss vss vdd vdd p1a sky130_fd_sc_hd__clkinv_2
xdrv1ab m1a vss vss vdd vdd p1ab sky130_fd_sc_hd__clkinv_2

* non-overlap gap after p1, sensed on the driven p1 line so that its load is inside the gap
xgap1 p1 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_1
xcgap1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xgap1r g1 vss vss vdd vdd fb1 sky130_fd_sc_hd__inv_1

* phase 2 core
xnor2 clkt fb1 vss vss vdd vdd x2 sky130_fd_sc_hd__nor2_1
xinv2 x2 vss vss vdd vdd x2b sky130_fd_sc_hd__inv_1

xadv2 x2 vss vss vdd vdd a2 sky130_fd_sc_hd__inv_1
xcadv2 a2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xadv2r a2 vss vss vdd vdd x2d sky130_fd_sc_hd__inv_1
xinv2d x2d vss vss vdd vdd x2db sky130_fd_sc_hd__inv_1

xn2 x2 x2d vss vss vdd vdd n2 sky130_fd_sc_hd__nor2_1
xm2 x2b x2db vss vss vdd vdd m2 sky130_fd_sc_hd__nand2_1
xn2a x2 low vss vss vdd vdd n2a sky130_fd_sc_hd__nor2_1
xm2a x2b high vss vss vdd vdd m2a sky130_fd_sc_hd__nand2_1
xdrv2 n2 vss vss vdd vdd p2 sky130_fd_sc_hd__clkinv_2
xdrv2b m2 vss vss vdd vdd p2b sky130_fd_sc_hd__clkinv_2
xdrv2a n2a vss vss vdd vdd p2a sky130_fd_sc_hd__clkinv_2
xdrv2ab m2a vss vss vdd vdd p2ab sky130_fd_sc_hd__clkinv_2

xgap2 p2 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_1
xcgap2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xgap2r g2 vss vss vdd vdd fb2 sky130_fd_sc_hd__inv_1

* dac drives
* both bit and bitb are decoded, so refp and refn stay apart while the sr latch changes
xbitn bit vss vss vdd vdd bitn sky130_fd_sc_hd__inv_1
xbitbn bitb vss vss vdd vdd bitbn sky130_fd_sc_hd__inv_1
xdp m1 bit bitbn vss vss vdd vdd dpn sky130_fd_sc_hd__nand3_1
xdpb n1 bitn bitb vss vss vdd vdd dpp sky130_fd_sc_hd__nor3_1
xdn m1 bitb bitn vss vss vdd vdd dnn sky130_fd_sc_hd__nand3_1
xdnb n1 bitbn bit vss vss vdd vdd dnp sky130_fd_sc_hd__nor3_1
xdrvdp dpn vss vss vdd vdd dacp sky130_fd_sc_hd__clkinv_2
xdrvdpb dpp vss vss vdd vdd dacpb sky130_fd_sc_hd__clkinv_2
xdrvdn dnn vss vss vdd vdd dacn sky130_fd_sc_hd__clkinv_2
xdrvdnb dnp vss vss vdd vdd dacnb sky130_fd_sc_hd__clkinv_2

* reset synchroniser on the falling clock edge
xsync1 clkb reset vss vss vdd vdd sync sky130_fd_sc_hd__dfxtp_1
xsync2 clkb sync vss vss vdd vdd rsth sky130_fd_sc_hd__dfxtp_1
xrstn rsth vss vss vdd vdd rsthb sky130_fd_sc_hd__inv_1
xdrvrst rsthb vss vss vdd vdd rst sky130_fd_sc_hd__inv_2
xdrvrstb rsth vss vss vdd vdd rstb sky130_fd_sc_hd__inv_2

* output bit retimed on the falling clock edge
xretime clkb bit vss vss vdd vdd dout sky130_fd_sc_hd__dfxtp_1

.ends clockgen
