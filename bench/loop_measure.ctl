.control
save v(outpa) v(outna) v(outpb) v(outnb) v(gap) v(gan) v(sap) v(san) v(sbp) v(sbn) v(vcma) v(vcmb) v(vdd)
save v(xa.ctrl) v(xb.ctrl) v(xa.vbn) v(xb.vbn) i(vs) i(vtap) i(vtan) i(vtbp) i(vtbn)

* made before the first analysis, so they live in the const plot and outlive every run
let vd = 0
let tga = 0
let tgb = 0
let loa = 0
let hia = 0
let lob = 0
let hib = 0
let mida = 0
let midb = 0
let step = 0
let cma = 0
let cmb = 0
let oka = 0
let okb = 0
let opa = 0
let ona = 0
let opb = 0
let onb = 0
let idd = 0
let settled = 0
let aol = 0
let rta = 0
let rtb = 0
let tdma = 0
let tdmb = 0
let hcma = 0
let hcmb = 0
let tcma = 0
let tcmb = 0

* the control node gain to the output common mode is in the thousands, so its hold
* level is found by bisection on the output common mode
op
let vd = v(vdd)
let tga = v(vcma)
let tgb = v(vcmb)
let loa = v(xa.vbn) - 0.3
let hia = v(xa.vbn) + 0.3
let lob = v(xb.vbn) - 0.3
let hib = v(xb.vbn) + 0.3
let step = 0
while step lt 34
  let mida = (loa + hia)/2
  let midb = (lob + hib)/2
  alter vcta dc = mida
  alter vctb dc = midb
  op
  if (v(outpa) + v(outna))/2 gt tga
    let loa = mida
  else
    let hia = mida
  end
  if (v(outpb) + v(outnb))/2 gt tgb
    let lob = midb
  else
    let hib = midb
  end
  destroy
  let step = step + 1
end

* settle the clocked cmfb for 60 clocks
* gear and a 0.5 ns step, because trapezoidal integration stalls on the hold inductors
option method=gear
tran 0.5n 23.4375u 0 0.5n
let settled = time[length(time) - 1] gt 23.43e-6
if settled
  meas tran ocpa find v(outpa) at=23.2285u
  meas tran ocna find v(outna) at=23.2285u
  meas tran sapv find v(sap) at=23.2285u
  meas tran sanv find v(san) at=23.2285u
  meas tran ocpb find v(outpb) at=23.4235u
  meas tran ocnb find v(outnb) at=23.4235u
  meas tran sbpv find v(sbp) at=23.4235u
  meas tran sbnv find v(sbn) at=23.4235u
  let tga = (ocpa + ocna)/2
  let tgb = (ocpb + ocnb)/2
end
let loa = mida - 0.05
let hia = mida + 0.05
let lob = midb - 0.05
let hib = midb + 0.05

* freeze a in p1 and b in p2, summing nodes held at their settled levels
alter vp1a dc = vd
alter vp1ba dc = 0
alter vp2a dc = 0
alter vp2ba dc = vd
alter vp1b dc = 0
alter vp1bb dc = vd
alter vp2b dc = vd
alter vp2bb dc = 0
alter vsap dc = sapv
alter vsan dc = sanv
alter vsbp dc = sbpv
alter vsbn dc = sbnv
alter lsap = 1e12
alter lsan = 1e12
alter lsbp = 1e12
alter lsbn = 1e12
alter lcta = 1e12
alter lctb = 1e12

* control hold that reproduces the settled output common mode
let step = 0
while step lt 34
  let mida = (loa + hia)/2
  let midb = (lob + hib)/2
  alter vcta dc = mida
  alter vctb dc = midb
  op
  if (v(outpa) + v(outna))/2 gt tga
    let loa = mida
  else
    let hia = mida
  end
  if (v(outpb) + v(outnb))/2 gt tgb
    let lob = midb
  else
    let hib = midb
  end
  destroy
  let step = step + 1
end
let mida = (loa + hia)/2
let midb = (lob + hib)/2
alter vcta dc = mida
alter vctb dc = midb
op
let cma = 1000*((v(outpa) + v(outna))/2 - v(vcma))
let cmb = 1000*((v(outpb) + v(outnb))/2 - v(vcmb))
let oka = settled & abs(cma) le 20
let okb = settled & abs(cmb) le 20
let opa = v(outpa)
let ona = v(outna)
let opb = v(outpb)
let onb = v(outnb)
let idd = -1e6*i(vs)/2
echo "out_cm_p1_mv = $&cma"
echo "out_cm_p2_mv = $&cmb"
echo "idd_ua = $&idd"

* differential voltage injection
alter vtap acmag = 0.5
alter vtan acmag = 0.5
alter @vtan[acphase] = 180
alter vtbp acmag = 0.5
alter vtbn acmag = 0.5
alter @vtbn[acphase] = 180
ac dec 20 10 3g
let aol = (v(outpa) - v(outna))/(v(gap) - v(gan))
let rta = v(sap) - v(san)
let rtb = v(sbp) - v(sbn)
alter vtap acmag = 0
alter vtan acmag = 0
alter vtbp acmag = 0
alter vtbn acmag = 0

* differential current injection
alter itap acmag = 1
alter itan acmag = 1
alter @itan[acphase] = 180
alter itbp acmag = 1
alter itbn acmag = 1
alter @itbn[acphase] = 180
ac dec 20 10 3g
let tdma = -(rta + (i(vtan) - i(vtap))/2 + 1)/(rta + (i(vtan) - i(vtap))/2 + 2)
let tdmb = -(rtb + (i(vtbn) - i(vtbp))/2 + 1)/(rtb + (i(vtbn) - i(vtbp))/2 + 2)
alter itap acmag = 0
alter itan acmag = 0
alter itbp acmag = 0
alter itbn acmag = 0

* common mode, forward: control node driven, output common mode observed
alter lcta = 1e-9
alter lctb = 1e-9
alter vcta acmag = 1
alter vctb acmag = 1
ac dec 20 10 3g
let hcma = (v(outpa) + v(outna))/2
let hcmb = (v(outpb) + v(outnb))/2
alter lcta = 1e12
alter lctb = 1e12
alter vcta acmag = 0
alter vctb acmag = 0

* common mode, return: outputs driven, control node observed
alter rfap = 1
alter rfan = 1
alter rfbp = 1
alter rfbn = 1
alter vfap dc = opa
alter vfan dc = ona
alter vfbp dc = opb
alter vfbn dc = onb
alter vfap acmag = 1
alter vfan acmag = 1
alter vfbp acmag = 1
alter vfbn acmag = 1
ac dec 20 10 3g
let tcma = -hcma*v(xa.ctrl)
let tcmb = -hcmb*v(xb.ctrl)

* unity crossings: first downward pass of 0 dB, phase unwrapped from dc
foreach loop aol tdma tdmb tcma tcmb
  let gdb = db($loop)
  let gph = 180/pi*cph($loop)
  let n = length(gdb)
  let k = 1
  let fx = -1
  let px = 0
  while k lt n
    if gdb[k-1] ge 0
      if gdb[k] lt 0
        let w = gdb[k-1]/(gdb[k-1] - gdb[k])
        let fx = real(exp(ln(frequency[k-1]) + w*(ln(frequency[k]) - ln(frequency[k-1]))))
        let px = 180 + real(gph[k-1] + w*(gph[k] - gph[k-1]))
        break
      end
    end
    let k = k + 1
  end
  let f_$loop = fx/1e6
  let pm_$loop = px
end
