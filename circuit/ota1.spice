.subckt ota1 vdd vss inp inn outp outn p1 p1b p2 p2b vcm ibias
xb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
