.subckt ota1 vdd vss inp inn outp outn p1 p1b p2 p2b vcm ibias

* bias
xbd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; ibias termination
xbcn vcn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; feeds the vcn diode
xbcn2 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; weak diode leaves the sinks about 0.25 V
xbbn vbn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; feeds the sink replica
xbbnc vbn vcn rs vss sky130_fd_pr__nfet_01v8 w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; replica cascode
xbbns rs vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=3 ad=1.363 as=1.363 pd=9.98 ps=9.98 ; replica sink, sized so that vbn is the control level at vcm
xbcpc vcp vcn rs2 vss sky130_fd_pr__nfet_01v8 w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; cascode of the vcp sink
xbcpn rs2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=3 ad=1.363 as=1.363 pd=9.98 ps=9.98 ; vcp sink
xbcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=2 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; weak diode leaves the top sources about 0.2 V
xbpc vbp vcn rs3 vss sky130_fd_pr__nfet_01v8 w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; cascode of the vbp sink
xbpn rs3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=3 ad=1.363 as=1.363 pd=9.98 ps=9.98 ; vbp sink
xbpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide diode, low overdrive for the top sources

* input pair
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 30 uA, three times ibias
xinp fn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; lvt for the 0.36 V input level, bulk on tail
xinn fp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; lvt for the 0.36 V input level, bulk on tail

* folded cascode
xtp sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58 ; long and wide, 11 uA at low overdrive for swing
xtn sn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58 ; long and wide, 11 uA at low overdrive for swing
xcpp outp vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; lvt cascode, conducts near mid-rail
xcpn outn vcp sn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; lvt cascode, conducts near mid-rail
xcnp outp vcn fp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; l=1 for gain, folding pole kept high
xcnn outn vcn fn vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; l=1 for gain, folding pole kept high
xsp fp ctrl vss vss sky130_fd_pr__nfet_01v8 w=45 l=3 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; 26 uA, long for gain, gate on the cmfb node
xsn fn ctrl vss vss sky130_fd_pr__nfet_01v8 w=45 l=3 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; 26 uA, long for gain, gate on the cmfb node

* common-mode feedback, refreshed in p1
xcsp outp ctrl sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; sense
xcsn outn ctrl sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; sense
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; refresh, equal to sense
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; refresh, equal to sense
xrvpn rtp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; vcm is mid-rail, so a gate pair
xrvpp rtp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; vcm is mid-rail, so a gate pair
xrbp rbp p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; vbn is low, nmos alone
xropn rtp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; output swings rail to rail, gate pair
xropp rtp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; output swings rail to rail, gate pair
xrcp rbp p2 ctrl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size for least injection
xrvnn rtn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; vcm is mid-rail, so a gate pair
xrvnp rtn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; vcm is mid-rail, so a gate pair
xrbn rbn p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; vbn is low, nmos alone
xronn rtn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; output swings rail to rail, gate pair
xronp rtn p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; output swings rail to rail, gate pair
xrcn rbn p2 ctrl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size for least injection
xrd ctrl p2b ctrl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy, takes back the charge that both ctrl switches release
.ends
