.subckt lodsig vdd vss clk reset inp inn refp refn dout

xbias vdd vss ib1 ib2 ibs ibc bias
xref vdd vss vcm vcmi refgen
xclk vdd vss clk reset bit bitb p1 p1b p1a p2 p2b p2a p2ab dacp dacpb dacn dacnb rst rstb dout clockgen

xint1 vdd vss inp inn refp refn y2p y2n p1 p1b p1a p2 p2b p2a dacp dacpb dacn dacnb rst rstb vcm vcmi ib1 y1p y1n int1
xint2 vdd vss y1p y1n p1 p1b p1a p2 p2b p2a rst rstb vcm vcmi ib2 y2p y2n int2
xadd vdd vss inp inn y1p y1n y2p y2n p1 p1b p1a p2 p2b rst rstb vcm vcmi ibs wp wn adder
xcmp vdd vss wp wn p2a p2ab rst ibc bit bitb comparator

* wire load estimates: phase lines across the core, signal and bias routing
cwp1 p1 vss 60f
cwp1b p1b vss 60f
cwp1a p1a vss 40f
cwp2 p2 vss 60f
cwp2b p2b vss 60f
cwp2a p2a vss 40f
cwp2ab p2ab vss 10f
cwdp dacp vss 30f
cwdpb dacpb vss 30f
cwdn dacn vss 30f
cwdnb dacnb vss 30f
cwrst rst vss 30f
cwrstb rstb vss 20f
cwbit bit vss 10f
cwbitb bitb vss 10f
cwin inp vss 40f
cwinn inn vss 40f
cwrp refp vss 40f
cwrn refn vss 40f
cwvcm vcm vss 80f
cwvcmi vcmi vss 80f
cwib1 ib1 vss 20f
cwib2 ib2 vss 20f
cwibs ibs vss 20f
cwibc ibc vss 20f
.ends
