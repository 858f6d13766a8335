.subckt clockgen vdd vss clk reset bit bitb p1 p1b p1a p1ab p2 p2b p2a p2ab dacp dacpb dacn dacnb rst rstb dout

* clock input and tie cell
xclkin clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2
xclkbuf clkb vss vss vdd vdd clkt sky130_fd_sc_hd__inv_2
xtie vss vss vdd vdd high low sky130_fd_sc_hd__conb_1

* phase 1 core
xnor1 clkb fb2 vss vss vdd vdd x1 sky130_fd_sc_hd__nor2_1
xadv1_1 x1 vss vss vdd vdd adv1_1 sky130_fd_sc_hd__dlygate4sd3_1
xadv1_2 adv1_1 vss vss vdd vdd adv1_2 sky130_fd_sc_hd__dlygate4sd3_1
xadv1_3 adv1_2 vss vss vdd vdd adv1_3 sky130_fd_sc_hd__dlygate4sd3_1
xadv1_4 adv1_3 vss vss vdd vdd adv1_4 sky130_fd_sc_hd__dlygate4sd3_1
xadv1_5 adv1_4 vss vss vdd vdd x1d sky130_fd_sc_hd__dlygate4sd3_1
xinv1 x1 vss vss vdd vdd x1b sky130_fd_sc_hd__inv_1
xinv1d x1d vss vss vdd vdd x1db sky130_fd_sc_hd__inv_1

* p1 and p1a with complements
* the true and complement paths each pass one gate and one driver, so their edges stay aligned
xn1 x1 x1d vss vss vdd vdd n1 sky130_fd_sc_hd__nor2_1
xm1 x1b x1db vss vss vdd vdd m1 sky130_fd_sc_hd__nand2_1
xn1a x1 low vss vss vdd vdd n1a sky130_fd_sc_hd__nor2_1
xm1a x1b high vss vss vdd vdd m1a sky130_fd_sc_hd__nand2_1
xdrv1 n1 vss vss vdd vdd p1 sky130_fd_sc_hd__clkinv_4
xdrv1b m1 vss vss vdd vdd p1b sky130_fd_sc_hd__clkinv_4
xdrv1a n1a vss vss vdd vdd p1a sky130_fd_sc_hd__clkinv_4
xdrv1ab m1a vss vss vdd vdd p1ab sky130_fd_sc_hd__clkinv_4

* non-overlap delay from p1
* sensed at the driven p1 line, so the gap includes its own load-dependent fall
xgap1_1 p1 vss vss vdd vdd gap1_1 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_2 gap1_1 vss vss vdd vdd gap1_2 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_3 gap1_2 vss vss vdd vdd gap1_3 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_4 gap1_3 vss vss vdd vdd gap1_4 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_5 gap1_4 vss vss vdd vdd gap1_5 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_6 gap1_5 vss vss vdd vdd gap1_6 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_7 gap1_6 vss vss vdd vdd gap1_7 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_8 gap1_7 vss vss vdd vdd fb1 sky130_fd_sc_hd__dlygate4sd3_1

* phase 2 core
xnor2 clkt fb1 vss vss vdd vdd x2 sky130_fd_sc_hd__nor2_1
xadv2_1 x2 vss vss vdd vdd adv2_1 sky130_fd_sc_hd__dlygate4sd3_1
xadv2_2 adv2_1 vss vss vdd vdd adv2_2 sky130_fd_sc_hd__dlygate4sd3_1
xadv2_3 adv2_2 vss vss vdd vdd adv2_3 sky130_fd_sc_hd__dlygate4sd3_1
xadv2_4 adv2_3 vss vss vdd vdd adv2_4 sky130_fd_sc_hd__dlygate4sd3_1
xadv2_5 adv2_4 vss vss vdd vdd x2d sky130_fd_sc_hd__dlygate4sd3_1
xinv2 x2 vss vss vdd vdd x2b sky130_fd_sc_hd__inv_1
xinv2d x2d vss vss vdd vdd x2db sky130_fd_sc_hd__inv_1

* p2 and p2a with complements
xn2 x2 x2d vss vss vdd vdd n2 sky130_fd_sc_hd__nor2_1
xm2 x2b x2db vss vss vdd vdd m2 sky130_fd_sc_hd__nand2_1
xn2a x2 low vss vss vdd vdd n2a sky130_fd_sc_hd__nor2_1
xm2a x2b high vss vss vdd vdd m2a sky130_fd_sc_hd__nand2_1
xdrv2 n2 vss vss vdd vdd p2 sky130_fd_sc_hd__clkinv_4
xdrv2b m2 vss vss vdd vdd p2b sky130_fd_sc_hd__clkinv_4
xdrv2a n2a vss vss vdd vdd p2a sky130_fd_sc_hd__clkinv_4
xdrv2ab m2a vss vss vdd vdd p2ab sky130_fd_sc_hd__clkinv_4

* non-overlap delay from p2
xgap2_1 p2 vss vss vdd vdd gap2_1 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_2 gap2_1 vss vss vdd vdd gap2_2 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_3 gap2_2 vss vss vdd vdd gap2_3 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_4 gap2_3 vss vss vdd vdd gap2_4 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_5 gap2_4 vss vss vdd vdd gap2_5 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_6 gap2_5 vss vss vdd vdd gap2_6 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_7 gap2_6 vss vss vdd vdd gap2_7 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_8 gap2_7 vss vss vdd vdd fb2 sky130_fd_sc_hd__dlygate4sd3_1

* dac drives
* both bit and bitb are decoded, so refp and refn stay apart while the sr latch changes
xbitn bit vss vss vdd vdd bitn sky130_fd_sc_hd__inv_1
xbitbn bitb vss vss vdd vdd bitbn sky130_fd_sc_hd__inv_1
xdp m1 bit bitbn vss vss vdd vdd dpn sky130_fd_sc_hd__nand3_1
xdpb n1 bitn bitb vss vss vdd vdd dpp sky130_fd_sc_hd__nor3_1
xdn m1 bitb bitn vss vss vdd vdd dnn sky130_fd_sc_hd__nand3_1
xdnb n1 bitbn bit vss vss vdd vdd dnp sky130_fd_sc_hd__nor3_1
xdrvdp dpn vss vss vdd vdd dacp sky130_fd_sc_hd__clkinv_4
xdrvdpb dpp vss vss vdd vdd dacpb sky130_fd_sc_hd__clkinv_4
xdrvdn dnn vss vss vdd vdd dacn sky130_fd_sc_hd__clkinv_4
xdrvdnb dnp vss vss vdd vdd dacnb sky130_fd_sc_hd__clkinv_4

* reset synchroniser on the falling clock edge
xsync1 clkb reset vss vss vdd vdd sync sky130_fd_sc_hd__dfxtp_1
xsync2 clkb sync vss vss vdd vdd rsth sky130_fd_sc_hd__dfxtp_1
xdrvrst rsth vss vss vdd vdd rst sky130_fd_sc_hd__buf_4
xdrvrstb rsth vss vss vdd vdd rstb sky130_fd_sc_hd__inv_4

* output bit retimed on the falling clock edge
xretime clkb bit vss vss vdd vdd dout sky130_fd_sc_hd__dfxtp_2

.ends clockgen
