.subckt clockgen vdd vss clk reset bit bitb p1 p1b p1a p1ab p2 p2b p2a p2ab dacp dacpb dacn dacnb rst rstb dout

* clock input and tie cell
xclkn clk vss vss vdd vdd clkn sky130_fd_sc_hd__inv_2
xclkp clkn vss vss vdd vdd clkp sky130_fd_sc_hd__inv_2
xtie vss vss vdd vdd high low sky130_fd_sc_hd__conb_1

* phase 1 core
* five delay cells put p1a's fall 1.4 ns ahead of p1's at the fast corner
xearly1 clkn p2done vss vss vdd vdd early1 sky130_fd_sc_hd__nor2_1
xadvance1_1 early1 vss vss vdd vdd advance1_1 sky130_fd_sc_hd__dlygate4sd3_1
xadvance1_2 advance1_1 vss vss vdd vdd advance1_2 sky130_fd_sc_hd__dlygate4sd3_1
xadvance1_3 advance1_2 vss vss vdd vdd advance1_3 sky130_fd_sc_hd__dlygate4sd3_1
xadvance1_4 advance1_3 vss vss vdd vdd advance1_4 sky130_fd_sc_hd__dlygate4sd3_1
xlate1 advance1_4 vss vss vdd vdd late1 sky130_fd_sc_hd__dlygate4sd3_1
xearly1n early1 vss vss vdd vdd early1n sky130_fd_sc_hd__inv_1
xlate1n late1 vss vss vdd vdd late1n sky130_fd_sc_hd__inv_1

* p1 and p1a with complements
* true and complement each pass one gate and one driver to keep their edges aligned, and nor2_2 matches its rise to the nand2 fall
xp1n early1 late1 vss vss vdd vdd p1n sky130_fd_sc_hd__nor2_2
xp1bn early1n late1n vss vss vdd vdd p1bn sky130_fd_sc_hd__nand2_1
xp1an early1 low vss vss vdd vdd p1an sky130_fd_sc_hd__nor2_2
xp1abn early1n high vss vss vdd vdd p1abn sky130_fd_sc_hd__nand2_1
xp1 p1n vss vss vdd vdd p1 sky130_fd_sc_hd__clkinv_4 $ balanced edges into 200 fF
xp1b p1bn vss vss vdd vdd p1b sky130_fd_sc_hd__clkinv_4
xp1a p1an vss vss vdd vdd p1a sky130_fd_sc_hd__clkinv_4
xp1ab p1abn vss vss vdd vdd p1ab sky130_fd_sc_hd__clkinv_4

* non-overlap delay from p1
* taken from the driven p1 line, so the gap includes its loaded fall, and eight cells give 2.7 ns at the fast corner
xgap1_1 p1 vss vss vdd vdd gap1_1 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_2 gap1_1 vss vss vdd vdd gap1_2 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_3 gap1_2 vss vss vdd vdd gap1_3 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_4 gap1_3 vss vss vdd vdd gap1_4 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_5 gap1_4 vss vss vdd vdd gap1_5 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_6 gap1_5 vss vss vdd vdd gap1_6 sky130_fd_sc_hd__dlygate4sd3_1
xgap1_7 gap1_6 vss vss vdd vdd gap1_7 sky130_fd_sc_hd__dlygate4sd3_1
xp1done gap1_7 vss vss vdd vdd p1done sky130_fd_sc_hd__dlygate4sd3_1

* phase 2 core
xearly2 clkp p1done vss vss vdd vdd early2 sky130_fd_sc_hd__nor2_1
xadvance2_1 early2 vss vss vdd vdd advance2_1 sky130_fd_sc_hd__dlygate4sd3_1
xadvance2_2 advance2_1 vss vss vdd vdd advance2_2 sky130_fd_sc_hd__dlygate4sd3_1
xadvance2_3 advance2_2 vss vss vdd vdd advance2_3 sky130_fd_sc_hd__dlygate4sd3_1
xadvance2_4 advance2_3 vss vss vdd vdd advance2_4 sky130_fd_sc_hd__dlygate4sd3_1
xlate2 advance2_4 vss vss vdd vdd late2 sky130_fd_sc_hd__dlygate4sd3_1
xearly2n early2 vss vss vdd vdd early2n sky130_fd_sc_hd__inv_1
xlate2n late2 vss vss vdd vdd late2n sky130_fd_sc_hd__inv_1

* p2 and p2a with complements
xp2n early2 late2 vss vss vdd vdd p2n sky130_fd_sc_hd__nor2_2
xp2bn early2n late2n vss vss vdd vdd p2bn sky130_fd_sc_hd__nand2_1
xp2an early2 low vss vss vdd vdd p2an sky130_fd_sc_hd__nor2_2
xp2abn early2n high vss vss vdd vdd p2abn sky130_fd_sc_hd__nand2_1
xp2 p2n vss vss vdd vdd p2 sky130_fd_sc_hd__clkinv_4
xp2b p2bn vss vss vdd vdd p2b sky130_fd_sc_hd__clkinv_4
xp2a p2an vss vss vdd vdd p2a sky130_fd_sc_hd__clkinv_4
xp2ab p2abn vss vss vdd vdd p2ab sky130_fd_sc_hd__clkinv_4

* non-overlap delay from p2
xgap2_1 p2 vss vss vdd vdd gap2_1 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_2 gap2_1 vss vss vdd vdd gap2_2 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_3 gap2_2 vss vss vdd vdd gap2_3 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_4 gap2_3 vss vss vdd vdd gap2_4 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_5 gap2_4 vss vss vdd vdd gap2_5 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_6 gap2_5 vss vss vdd vdd gap2_6 sky130_fd_sc_hd__dlygate4sd3_1
xgap2_7 gap2_6 vss vss vdd vdd gap2_7 sky130_fd_sc_hd__dlygate4sd3_1
xp2done gap2_7 vss vss vdd vdd p2done sky130_fd_sc_hd__dlygate4sd3_1

* dac drives
* both bit and bitb are decoded to keep refp and refn apart while the sr latch changes
xbitn bit vss vss vdd vdd bitn sky130_fd_sc_hd__inv_1
xbitbn bitb vss vss vdd vdd bitbn sky130_fd_sc_hd__inv_1
xdacpn p1bn bit bitbn vss vss vdd vdd dacpn sky130_fd_sc_hd__nand3_1
xdacpbn p1n bitn bitb vss vss vdd vdd dacpbn sky130_fd_sc_hd__nor3_2 $ double width for the three-high pull-up
xdacnn p1bn bitb bitn vss vss vdd vdd dacnn sky130_fd_sc_hd__nand3_1
xdacnbn p1n bitbn bit vss vss vdd vdd dacnbn sky130_fd_sc_hd__nor3_2
xdacp dacpn vss vss vdd vdd dacp sky130_fd_sc_hd__clkinv_4
xdacpb dacpbn vss vss vdd vdd dacpb sky130_fd_sc_hd__clkinv_4
xdacn dacnn vss vss vdd vdd dacn sky130_fd_sc_hd__clkinv_4
xdacnb dacnbn vss vss vdd vdd dacnb sky130_fd_sc_hd__clkinv_4

* reset synchroniser on the falling clock edge
xsync clkn reset vss vss vdd vdd sync sky130_fd_sc_hd__dfxtp_1
xrstq clkn sync vss vss vdd vdd rstq sky130_fd_sc_hd__dfxtp_1
xrst rstq vss vss vdd vdd rst sky130_fd_sc_hd__buf_4
xrstb rstq vss vss vdd vdd rstb sky130_fd_sc_hd__inv_4

* output bit retimed on the falling clock edge
xdout clkn bit vss vss vdd vdd dout sky130_fd_sc_hd__dfxtp_2

.ends clockgen

