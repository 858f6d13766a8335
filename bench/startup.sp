bias start-up on a supply ramp

* measured branches and design currents
*   ib_ota1 10 uA, ib_ota2 2.5 uA, ib_sum 2.5 uA, ib_cmp 2.5 uA (output loads)
*   core_a 2.5 uA (xm1), core_b 2.5 uA (xm6), pcasc 2.5 uA (xm7), ncasc 2.5 uA (xm10)
* the start-up pull-up is left out because it follows vdd by design

.csparam ramp_time = {ramp}
.csparam supply = {vdd}
.csparam stop_time = {ramp + 100u}

* supply ramp
vramp source 0 pwl(0 0 {ramp} {vdd})
rsource source vdd 10
vbias_supply vdd vdd_bias 0

xbias vdd_bias 0 ib_ota1 ib_ota2 ib_sum ib_cmp bias

* wire load estimates
cwire_ota1 ib_ota1 0 50f
cwire_ota2 ib_ota2 0 50f
cwire_sum ib_sum 0 50f
cwire_cmp ib_cmp 0 50f

* block loads
vmeas_ota1 load_ota1 ib_ota1 0
xload_ota1 load_ota1 load_ota1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmeas_ota2 load_ota2 ib_ota2 0
xload_ota2 load_ota2 load_ota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeas_sum load_sum ib_sum 0
xload_sum load_sum load_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeas_cmp ib_cmp load_cmp 0
xload_cmp load_cmp load_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vmeas_ota1) i(vmeas_ota2) i(vmeas_sum) i(vmeas_cmp) i(vbias_supply) v(vdd)
save @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xbias.xm7.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm10.msky130_fd_pr__nfet_01v8[id]

* a 100 ns step limit resolves the 2% band around the end of the ramp
set tstop = "$&const.stop_time"
tran 10n $tstop 0 100n

let ramp_time = const.ramp_time
let supply = const.supply
let stop_time = const.stop_time
let start_time = ramp_time*1.62/supply
let last = length(time) - 1
let end_time = time[last]

* branch currents and design values
let wave_ota1 = abs(i(vmeas_ota1))
let wave_ota2 = abs(i(vmeas_ota2))
let wave_sum = abs(i(vmeas_sum))
let wave_cmp = abs(i(vmeas_cmp))
let wave_core_a = abs(@m.xbias.xm1.msky130_fd_pr__nfet_01v8[id])
let wave_core_b = abs(@m.xbias.xm6.msky130_fd_pr__nfet_01v8_lvt[id])
let wave_pcasc = abs(@m.xbias.xm7.msky130_fd_pr__nfet_01v8[id])
let wave_ncasc = abs(@m.xbias.xm10.msky130_fd_pr__nfet_01v8[id])
let design_ota1 = 10u
let design_ota2 = 2.5u
let design_sum = 2.5u
let design_cmp = 2.5u
let design_core_a = 2.5u
let design_core_b = 2.5u
let design_pcasc = 2.5u
let design_ncasc = 2.5u

* last sample outside the 2% band, per branch
let latest = 0
let stuck = 0
foreach branch ota1 ota2 sum cmp core_a core_b pcasc ncasc
  let wave = wave_$branch
  let final = wave[last]
  let excess = abs(wave - final) - 0.02*final
  let outside = vecmax(time*(excess gt 0))
  if outside gt latest
    let latest = outside
  end
  if final lt 0.5*design_$branch
    let stuck = stuck + 1
  end
  echo "branch $branch final $&final A, last outside 2% at $&outside s"
end
let supply_current = abs(i(vbias_supply)[last])
echo "bias supply $&supply_current A"

* figures only from a run that reached its stop time
if end_time lt 0.999*stop_time
  echo "run stopped early at $&end_time s, no figures"
else
  let settle = (latest - start_time)*1e6
  if settle lt 0
    let settle = 0
  end
  echo "settle_us = $&settle"
  echo "stuck_branches = $&stuck"
end

.endc
.end
