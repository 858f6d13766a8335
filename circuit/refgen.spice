.subckt refgen vdd vss vcm vcmi

* divider of 18 matched units, vcm at 9 and vcmi at 4 units above vss
xr1 vdd upper1 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr3 upper2 upper3 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr4 upper3 upper4 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr5 upper4 upper5 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr6 upper5 upper6 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr7 upper6 upper7 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr8 upper7 upper8 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr9 upper8 vcm vss sky130_fd_pr__res_high_po w=1.41 l=54
xr10 vcm middle1 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr11 middle1 middle2 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr12 middle2 middle3 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr13 middle3 middle4 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr14 middle4 vcmi vss sky130_fd_pr__res_high_po w=1.41 l=54
xr15 vcmi lower1 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr16 lower1 lower2 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr17 lower2 lower3 vss sky130_fd_pr__res_high_po w=1.41 l=54
xr18 lower3 vss vss sky130_fd_pr__res_high_po w=1.41 l=54

* decoupling, 7.2 pF on each output
xc_vcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vcmi1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vcmi2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vcmi3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vcmi4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
