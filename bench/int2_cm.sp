int2 and adder summing-node common mode after reset, with their clocks, bias, references and comparator
.param period=390.625n
.param tstop={35*period}
.csparam period={period}
.csparam tstop={tstop}
.csparam half={vdd/2}
.csparam tsync={13.5*period}

* supply, clock and reset through real source impedances
* reset is held for 12 clocks, because the cmfb of each ota needs about 8 clocks from power-up,
* and an output common-mode error left on ci2 at release takes int2 about 10 clocks to clear
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vclk clks 0 pulse(0 {vdd} {period/4} 2n 2n {period/2-2n} {period})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {12.5*period} {vdd} {12.5*period+2n} 0)
rrst rsts reset 1k

* y1 alternates between +0.1 V and -0.1 V differential about vcm, u is +0.2 V about 0.9 V
vy1p y1ps 0 pulse({vdd/2-0.05} {vdd/2+0.05} {period/2} 2n 2n {period-2n} {2*period})
vy1n y1ns 0 pulse({vdd/2+0.05} {vdd/2-0.05} {period/2} 2n 2n {period-2n} {2*period})
ry1p y1ps y1p 1k
ry1n y1ns y1n 1k
vup ups 0 1.0
vun uns 0 0.8
rup ups up 200
run uns un 200

xbias vdd 0 vdd ib2 ibs ibc bias
xref vdd 0 vcm vcmi refgen
xclk vdd 0 clk reset bit bitb p1 p1b p1a p2 p2b p2a p2ab dacp dacpb dacn dacnb rst rstb dout clockgen
xint2 vdd 0 y1p y1n p1 p1b p1a p2 p2b p2a rst rstb vcm vcmi ib2 y2p y2n int2
xadd vdd 0 up un y1p y1n y2p y2n p1 p1b p1a p2 p2b rst rstb vcm vcmi ibs wp wn adder
xcmp vdd 0 wp wn p2a p2ab rst ibc bit bitb comparator

* wire load estimates as in the top level
cwp1 p1 0 60f
cwp1b p1b 0 60f
cwp1a p1a 0 40f
cwp2 p2 0 60f
cwp2b p2b 0 60f
cwp2a p2a 0 40f
cwrst rst 0 30f
cwrstb rstb 0 20f
cwvcm vcm 0 80f
cwvcmi vcmi 0 80f
cdout dout 0 10f

* gear at the configuration's reltol and a 20 ns step limit, as in the modulator bench. At a reltol
* of 1e-3 the second synchroniser flop took the first one's new state on the same edge, so rst fell
* a clock early and the comparator met inputs within 0.2 mV of its threshold in every other clock.
.options method=gear klu
.control
save v(xint2.sump) v(xint2.sumn) v(xadd.sump) v(xadd.sumn) v(vcmi) v(y2p) v(y2n) v(wp) v(wn) v(rst) v(p1a) v(p2) v(bit)
tran 20n $&tstop 0 20n
let ok = time[length(time) - 1] gt tstop - 1n
if ok

* rst falls just after a falling clock edge, where p1 ends. The synchroniser can
* pulse it once at power-up, so the last fall is the release.
  meas tran trel when v(rst)=$&half fall=last
  let cmi = (v(xint2.sump) + v(xint2.sumn))/2 - v(vcmi)
  let cma = (v(xadd.sump) + v(xadd.sumn))/2 - v(vcmi)
  let w = v(wp) - v(wn)
  let worst2 = 0
  let worsta = 0
  let wrong = 0
  let k = 10
  while k le 20

* int2 sampled as p1a opens, the adder at the end of its summing phase
    let t1 = trel + k*period - 8n
    let t2 = trel + (k + 0.5)*period - 8n
    meas tran c2 find cmi at=t1
    meas tran ca find cma at=t2

* each decision, read in mid p1, must follow w wherever w is over 10 mV from the threshold
    let t3 = trel + (k + 0.75)*period
    meas tran wk find w at=t2
    meas tran bk find v(bit) at=t3
    if ((wk gt 0.01) & (bk lt $&half)) | ((wk lt -0.01) & (bk gt $&half))
      let wrong = wrong + 1
    end
    if abs(c2) gt worst2
      let worst2 = abs(c2)
    end
    if abs(ca) gt worsta
      let worsta = abs(ca)
    end
    if k eq 10
      let first2 = 1000*c2
      let firsta = 1000*ca
    end
    let k = k + 1
  end
  let worst2 = 1000*worst2
  let worsta = 1000*worsta
  echo "decision_errors = $&wrong"

* figures only if rst fell no earlier than the second falling clock edge after reset and every
* decision was right
  if (trel gt $&tsync) & (wrong eq 0)
    echo "int2_cm10_mv = $&first2"
    echo "adder_cm10_mv = $&firsta"
    echo "int2_cm_mv = $&worst2"
    echo "adder_cm_mv = $&worsta"
  end
end
.endc
.end
