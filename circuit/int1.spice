.subckt int1 vdd vss inp inn refp refn y2p y2n p1 p1b p1a p2 p2b p2a dacp dacpb dacn dacnb rst rstb vcm vcmi ibias y1p y1n

* input sampling on bottom plates, p2
xsip inp bp p2 p2b vdd vss sw_tg wn=4 wp=8
xsin inn bn p2 p2b vdd vss sw_tg wn=4 wp=8

* dac, break-before-make drives from clockgen
xdpp bp refp dacp dacpb vdd vss sw_tg wn=4 wp=8
xdpn bp refn dacn dacnb vdd vss sw_tg wn=4 wp=8
xdnn bn refn dacp dacpb vdd vss sw_tg wn=4 wp=8
xdnp bn refp dacn dacnb vdd vss sw_tg wn=4 wp=8

* top plates: vcmi in p2a, summing node in p1a
xtvp tp vcmi p2a vss sw_n wn=2
xtvn tn vcmi p2a vss sw_n wn=2
xtsp tp sump p1a vss sw_n wn=2
xtsn tn sumn p1a vss sw_n wn=2

* cs1, 6 units of 250 fF a side
xcsp1 tp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 tp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp3 tp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp4 tp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp5 tp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp6 tp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1 tn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2 tn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn3 tn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn4 tn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn5 tn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn6 tn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ci1, 12 units of 250 fF a side, top plate on the summing node
xcip1 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip2 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip3 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip4 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip5 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip6 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip7 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip8 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip9 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip10 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip11 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip12 sump y1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin1 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin5 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin6 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin7 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin8 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin9 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin10 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin11 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin12 sumn y1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* resonator, y2 taken crosswise so that it subtracts g y2
xgsp y2n gbp p2 p2b vdd vss sw_tg wn=0.42 wp=0.42
xgsn y2p gbn p2 p2b vdd vss sw_tg wn=0.42 wp=0.42
xgsh gbp gbn p1 p1b vdd vss sw_tg wn=0.42 wp=0.42
xgvp gtp vcmi p2a vss sw_n wn=0.42
xgvn gtn vcmi p2a vss sw_n wn=0.42
xgtp gtp sump p1a vss sw_n wn=0.42
xgtn gtn sumn p1a vss sw_n wn=0.42
* two 12 fF units in series give 6 fF, g = 2.0e-3 against ci1, because the mim
* generator draws no side under 2 um
xcgp1 gtp gmp sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xcgp2 gmp gbp sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xcgn1 gtn gmn sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xcgn2 gmn gbn sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* reset shorts outputs and summing nodes pairwise and holds the summing nodes at vcmi,
* because with every capacitor floating in common mode they keep whatever start-up left
xrs sump sumn rst vss sw_n wn=1
xrvp sump vcmi rst vss sw_n wn=0.42
xrvn sumn vcmi rst vss sw_n wn=0.42
xry y1p y1n rst rstb vdd vss sw_tg wn=1 wp=2

xota vdd vss sump sumn y1n y1p p1 p1b p2 p2b vcm ibias ota1
.ends
