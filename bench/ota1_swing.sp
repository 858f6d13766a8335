ota1 linear output range, dc sweep with the common mode held where the settled cmfb holds it

vs vdd 0 {vdd}

xbias vdd 0 ib1 idle idle 0 bias
vidle idle vdd 0
vcms vcmx 0 {vdd/2}
rcm vcmx vcm 100

* differential input about vcmi through 1 kohm
vid vid 0 pwl(0 -1m 20m 1m)
vicm icm 0 {0.222*vdd}
einp inps icm vid 0 0.5
einn inns icm vid 0 -0.5
rinp inps inp 1k
rinn inns inn 1k

* static p1
xota vdd 0 inp inn outp outn vdd 0 0 vdd vcm ib1 ota1

* the control node sits where the settled cmfb leaves it: vbn plus the output common-mode error
ectrl xota.ctrl hold1 xota.vbn 0 1
ecmp hold1 hold2 outp 0 0.5
ecmn hold2 hold3 outn 0 0.5
ecm hold3 0 vcm 0 -1

.control
save v(vid) v(outp) v(outn) v(vcm)

* a slow ramp in place of a dc sweep, because the simulator's hspice mode takes every dc sweep
* point from a fresh operating point, which at -40 c fell back to gmin stepping and took five
* minutes a run; 20 ms leaves the output lag under 0.1 mv
option method=gear
tran 20u 20m 0 20u
linearize v(vid) v(outp) v(outn) v(vcm)

* the range ends on either side where the incremental gain falls to half its value at balance
if length(v(vid)) eq 1001
  let half = floor(length(v(vid))/2)
  let vo = v(outp) - v(outn)
  let g = deriv(vo)/deriv(v(vid))
  let g0 = g[half]
  let lin = g ge g0/2
  let top = vecmax(vo*lin)
  let bottom = -vecmin(vo*lin)
  let up_mv = 500*top
  let down_mv = 500*bottom
  let gdb = db(g0)
  let cm_mv = 1000*((v(outp)[half] + v(outn)[half])/2 - v(vcm)[half])
  echo "gain_db = $&gdb"
  echo "cm_mv = $&cm_mv"
  echo "up_mv = $&up_mv"
  echo "down_mv = $&down_mv"
  if abs(cm_mv) le 20
    let swing_mv = up_mv
    if down_mv lt up_mv
      let swing_mv = down_mv
    end
    echo "swing_mv = $&swing_mv"
  end
end
.endc
.end
