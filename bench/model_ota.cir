@OTA@ for the model: static transfer, open-loop response into its load, slew and input capacitance

vs vdd 0 {vdd}

xbias vdd 0 @BIAS@ bias
vidle idle vdd 0
vcms vcmx 0 {vdd/2}
rcm vcmx vcm 100

* differential input about vcmi through 1 kohm
.param span=@SPAN@
vid vid 0 pwl(0 {-span} 20m {span})
vicm icm 0 {0.222*vdd}
einp inps icm vid 0 0.5
einn inns icm vid 0 -0.5
rinp inps inp 1k
rinn inns inn 1k

* static p1
xota vdd 0 inp inn outp outn vdd 0 0 vdd vcm ib @OTA@

* the control node sits where the settled cmfb leaves it: vbn plus the output common-mode error
ectrl xota.ctrl hold1 xota.vbn 0 1
ecmp hold1 hold2 outp 0 0.5
ecmn hold2 hold3 outn 0 0.5
ecm hold3 0 vcm 0 -1

* load in its integrating phase, per side, set once the input capacitance is known
cloadp outp 0 1e-18
cloadn outn 0 1e-18

* shorts the outputs for the input capacitance, 1 aF until then
cshortp outp 0 1e-18
cshortn outn 0 1e-18

.control
save v(vid) v(outp) v(outn) v(vcm) v(inp) v(inn) v(inps) v(inns)

* a slow ramp in place of a dc sweep, as in the swing benches
option method=gear
tran 10u 20m 0 10u
linearize v(vid) v(outp) v(outn)
let vo = v(outp) - v(outn)
wrdata @WORK@/@OTA@_curve.txt v(vid) vo
let npoints = length(vo)
echo "points = $&npoints"

* balance point, then the operating point there
meas tran tzero when vo=0
meas tran vid_zero find v(vid) at=tzero
set balance = $&vid_zero
echo "offset_v = $balance"
alter vid dc = $balance
op
let vo_op = v(outp) - v(outn)
let cm_op = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "vo_op_v = $&vo_op"
echo "cm_op_mv = $&cm_op"

* input capacitance per side with the outputs held
alter vid ac = 1
alter cshortp 1
alter cshortn 1
ac lin 1 1meg 1meg
let iin = (v(inps) - v(inp))/1k
let cin = imag(iin/v(inp))/(2*pi*1e6)
echo "cin_f = $&cin"
let load = @SERIES@*(@SHUNT@ + cin)/(@SERIES@ + @SHUNT@ + cin) + @EXTRA@
echo "load_f = $&load"
alter cshortp 1e-18
alter cshortn 1e-18

alter cloadp = $&load
alter cloadn = $&load

* open loop into the load
ac dec 40 1k 2g
let aol = v(outp) - v(outn)
let mag = abs(aol)
meas ac ugb_hz when mag=1
let phase_deg = 180/pi*cph(aol)
wrdata @WORK@/@OTA@_ac.txt mag phase_deg
echo "ugb_hz = $&ugb_hz"

* slew: a step far beyond the linear range, both ways
alter vid ac = 0
alter vid pwl = [ 0 $balance 5n $balance 6n 0.2 150n 0.2 151n -0.2 300n -0.2 ]
tran 0.2n 300n 0 0.2n
let vo = v(outp) - v(outn)
let rate = deriv(vo)
meas tran rise max rate from=6n to=150n
meas tran fall min rate from=151n to=300n
let slew = rise
if -fall lt slew
  let slew = -fall
end
echo "slew_vps = $&slew"
.endc
.end
