int1 settling on the worst step, u = -0.4 V after a +0.8 V decision
.param period=390.625n
.param u=-0.4
.param stretch={4*period}
.param tstep={22.25*period}
.param tstop={22.75*period+stretch}
.csparam period={period}
.csparam half={0.5*vdd}
.csparam tstep={tstep}
.csparam tprev={tstep-period}
.csparam tlong={22.75*period+stretch-5n}
.csparam tstop={tstop}

* supply, references and input through real source impedances
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vinp inps 0 {0.9+u/2}
vinn inns 0 {0.9-u/2}
rinp inps inp 200
rinn inns inn 200
vrefp refps 0 1.3
vrefn refns 0 0.5
rrefp refps refp 10
rrefn refns refn 10

* clock with 2 ns edges, p1 of clock 19 (the step) held high four more periods so that the
* settled level of the same transfer can be read in the same run
vclk clkpulse 0 pulse(0 {vdd} {period/4} 2n 2n {period/2-2n} {period})
vlong clklong 0 pwl(0 0 {22.5*period} 0 {22.5*period+2n} {vdd} {22.75*period+stretch} {vdd} {22.75*period+stretch+2n} 0)
bclk clks 0 v=max(v(clkpulse), v(clklong))
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {2.2*period} {vdd} {2.2*period+2n} 0)
rrst rsts reset 1k

* decisions, set in mid p2: +0.8 V in clocks 4, 8, 12, 16 and 19, -0.8 V otherwise, so that
* y1 rises 0.2 V a clock and falls 0.6 V in every fourth clock and in the step clock
vbit bits 0 pwl(0 0 {7*period} 0 {7*period+0.5n} {vdd} {8*period} {vdd} {8*period+0.5n} 0 {11*period} 0 {11*period+0.5n} {vdd} {12*period} {vdd} {12*period+0.5n} 0 {15*period} 0 {15*period+0.5n} {vdd} {16*period} {vdd} {16*period+0.5n} 0 {19*period} 0 {19*period+0.5n} {vdd} {20*period} {vdd} {20*period+0.5n} 0 {22*period} 0 {22*period+0.5n} {vdd})
bbitb bitbs 0 v={vdd}-v(bits)
rbit bits bit 1k
rbitb bitbs bitb 1k
cbit bit 0 10f
cbitb bitb 0 10f

xbias vdd 0 ib1 ib2 ibs ibc bias
xref vdd 0 vcm vcmi refgen
xclk vdd 0 clk reset bit bitb p1 p1b p1a p2 p2b p2a p2ab dacp dacpb dacn dacnb rst rstb dout clockgen
vibc ibc 0 0

* int1 with its next stages as load: int2 samples y1 in p2, the adder's c1 in p1
xdut vdd 0 inp inn refp refn y2p y2n p1 p1b p1a p2 p2b p2a dacp dacpb dacn dacnb rst rstb vcm vcmi ib1 y1p y1n int1
xint2 vdd 0 y1p y1n p1 p1b p1a p2 p2b p2a rst rstb vcm vcmi ib2 y2p y2n int2
xadd vdd 0 inp inn y1p y1n y2p y2n p1 p1b p1a p2 p2b rst rstb vcm vcmi ibs wp wn adder
cwp wp 0 30f
cwn wn 0 30f

* wire load estimates as in the top level
cwp1 p1 0 60f
cwp1b p1b 0 60f
cwp1a p1a 0 40f
cwp2 p2 0 60f
cwp2b p2b 0 60f
cwp2a p2a 0 40f
cwdp dacp 0 30f
cwdpb dacpb 0 30f
cwdn dacn 0 30f
cwdnb dacnb 0 30f
cwy1p y1p 0 20f
cwy1n y1n 0 20f

* 2 ns steps between the clock edges, since 20 ns misread the settling tail by 35 uV at the slow corner
* the transient operating point is taken at once, because the series-capacitor midpoints in int1
* have no dc path and with klu the failing dc stepping took 2.5 minutes at the slow corner
.options method=gear klu noopiter gminsteps=0 srcsteps=0
.control
save v(y1p) v(y1n) v(clk) v(p1a) v(rst) v(vcm)
tran 2n $&tstop 0 2n
let finished = time[length(time) - 1] ge $&tstop - 1n
let y1 = v(y1p) - v(y1n)
let y1cm = (v(y1p) + v(y1n))/2 - v(vcm)

* p1a of the step clock falls where the clock generator put it one clock earlier
meas tran p1afall when v(p1a)=$&half fall=1 from=$&tprev
meas tran rstlow find v(rst) at=$&tprev
let tend = p1afall + $&period
meas tran ybefore find y1 at=$&tstep
meas tran yend find y1 at=$&tend
meas tran ylong find y1 at=$&tlong
meas tran ycm find y1cm at=$&tlong
meas tran ylowp min v(y1p) from=$&tstep to=$&tend
meas tran ylown min v(y1n) from=$&tstep to=$&tend
let step_v = ylong - ybefore
let error_v = yend - ylong
let error_mv = 1000*error_v
let y1_low_v = min(ylowp, ylown)
echo "step_v = $&step_v"
echo "error_mv = $&error_mv"
let y1_cm_mv = 1000*ycm
echo "y1_low_v = $&y1_low_v"
echo "y1_cm_mv = $&y1_cm_mv"

* a figure only from a finished run with reset released and a step of the expected size
if finished & (rstlow lt $&half) & (abs(step_v) gt 0.2)
  let settle_pct = 100*abs(error_v)/abs(step_v)
  echo "settle_pct = $&settle_pct"
end
.endc
.end
