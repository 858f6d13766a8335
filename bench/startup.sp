bias start-up on a supply ramp, loaded by the blocks it feeds

.csparam ramp_time = {ramp}
.csparam supply = {vdd}
.csparam stop_time = {ramp + 100u}
.csparam max_step = {max(100n, ramp/1000)}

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

* common-mode levels, vcm at vdd/2 and vcmi at 4/18 of vdd as in refgen
* stiff levels stand in for refgen, whose own settling is not a bias branch
elevel_cm level_cm 0 vdd 0 0.5
elevel_cmi level_cmi 0 vdd 0 {4/18}
rlevel_cm level_cm vcm 10k
rlevel_cmi level_cmi vcmi 10k

* otas with static phases, p1 closed and p2 open
* with no clock the switched-capacitor common-mode loop holds no dc level, so ctrl is tied
* through 100k to vbn, the level that loop settles to, and the outputs are held at vdd/2
vmeas_ota1 ibias_ota1 ib_ota1 0
xota1 vdd 0 vcmi vcmi outp_ota1 outn_ota1 vdd 0 0 vdd vcm ibias_ota1 ota1
rctrl_ota1 xota1.ctrl xota1.vbn 100k
routp_ota1 outp_ota1 level_cm 100k
routn_ota1 outn_ota1 level_cm 100k

* ota1 is drawn, and its extracted devices carry no schematic names, so its inner branch currents
* are read from replicas of its bias devices, each driven by copies of the drawn nets it sits on
ereplica_ibias replica_ibias 0 ibias_ota1 0 1
ereplica_vcn replica_vcn 0 xota1.vcn 0 1
ereplica_vbn replica_vbn 0 xota1.vbn 0 1
ereplica_vcp replica_vcp 0 xota1.vcp 0 1
ereplica_vbp replica_vbp 0 xota1.vbp 0 1
ereplica_tail replica_tail 0 xota1.tail 0 1
vreplica_vcn replica_vcn drain_vcn 0
vreplica_vbn replica_vbn drain_vbn 0
vreplica_vcp replica_vcp drain_vcp 0
vreplica_vbp replica_vbp drain_vbp 0
vreplica_tail replica_tail drain_tail 0
xreplica_vcn drain_vcn replica_ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.95 l=3 ad=1.7255 as=1.7255 pd=12.48 ps=12.48
xreplica_vbn drain_vbn replica_ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.05 l=3 ad=1.7545 as=1.7545 pd=12.68 ps=12.68
xreplica_vcp drain_vcp replica_vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xreplica_vbp drain_vbp replica_vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.7 l=3 ad=7.743 as=7.743 pd=53.98 ps=53.98
xreplica_tail drain_tail replica_ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=111 l=3 ad=32.19 as=32.19 pd=222.58 ps=222.58

vmeas_ota2 ibias_ota2 ib_ota2 0
xota2 vdd 0 vcmi vcmi outp_ota2 outn_ota2 vdd 0 0 vdd vcm ibias_ota2 ota2
rctrl_ota2 xota2.ctrl xota2.vbn 100k
routp_ota2 outp_ota2 level_cm 100k
routn_ota2 outn_ota2 level_cm 100k

vmeas_sum ibias_sum ib_sum 0
xsum vdd 0 vcmi vcmi outp_sum outn_sum vdd 0 0 vdd vcm ibias_sum ota_sum
rctrl_sum xsum.ctrl xsum.vbn 100k
routp_sum outp_sum level_cm 100k
routn_sum outn_sum level_cm 100k

* comparator with its latch held in precharge and reset low, so only the bias and preamplifier conduct
vmeas_cmp ib_cmp ibias_cmp 0
xcmp vdd 0 vcm vcm 0 0 0 ibias_cmp bit bitb comparator

.control
set probes = ( @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm6.msky130_fd_pr__nfet_01v8_lvt[id] )
set probes = ( $probes @m.xbias.xm7.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm10.msky130_fd_pr__nfet_01v8[id] )
foreach ota xota2 xsum
  foreach device xbd xbcn xbbn xbcp xbpd xtail
    set probes = ( $probes @m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8_lvt[id] )
  end
end
set probes = ( $probes @m.xcmp.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcmp.xm2.msky130_fd_pr__nfet_01v8[id] )
save v(vdd) i(vmeas_ota1) i(vmeas_ota2) i(vmeas_sum) i(vmeas_cmp) i(vbias_supply) $probes
save i(vreplica_vcn) i(vreplica_vbn) i(vreplica_vcp) i(vreplica_vbp) i(vreplica_tail)

* steps of at most 100 ns, or a thousandth of the ramp on slower ramps, where the currents
* follow the supply and the band crossings are interpolated
* gear, because trapezoidal steps left the probe currents ringing by 3 % between time points
option method=gear
set tstop = "$&const.stop_time"
set tmax = "$&const.max_step"
tran 10n $tstop 0 $tmax

* the supply and the block currents, for the datasheet's plot
wrdata startup.txt v(vdd) abs(i(vmeas_ota1)) abs(i(vmeas_ota2)) abs(i(vmeas_sum)) abs(i(vmeas_cmp))

let ramp_time = const.ramp_time
let supply = const.supply
let stop_time = const.stop_time
let start_time = ramp_time*1.62/supply
let last = length(time) - 1
let index = vector(length(time))
let end_time = time[last]

* design currents, from the tt run at the end of the 1 ms ramp
* bias cell core, cascode bias and outputs
let design_core_a = 2.54u
let design_core_b = 2.57u
let design_pcasc = 2.55u
let design_ncasc = 2.57u
let design_out_ota1 = 10u
let design_out_ota2 = 2.51u
let design_out_sum = 2.51u
let design_out_cmp = 2.54u
* ota1
let design_ota1_bd = 10u
let design_ota1_vcn = 2.53u
let design_ota1_vbn = 2.59u
let design_ota1_vcp = 2.6u
let design_ota1_vbp = 2.6u
let design_ota1_tail = 46.8u
* ota2
let design_ota2_bd = 2.51u
let design_ota2_vcn = 0.41u
let design_ota2_vbn = 0.418u
let design_ota2_vcp = 0.423u
let design_ota2_vbp = 0.424u
let design_ota2_tail = 4.58u
* ota_sum
let design_sum_bd = 2.51u
let design_sum_vcn = 0.41u
let design_sum_vbn = 0.418u
let design_sum_vcp = 0.423u
let design_sum_vbp = 0.423u
let design_sum_tail = 3.63u
* comparator
let design_cmp_bd = 2.54u
let design_cmp_tail = 5.12u

* measured branches
let wave_core_a = abs(@m.xbias.xm1.msky130_fd_pr__nfet_01v8[id])
let wave_core_b = abs(@m.xbias.xm6.msky130_fd_pr__nfet_01v8_lvt[id])
let wave_pcasc = abs(@m.xbias.xm7.msky130_fd_pr__nfet_01v8[id])
let wave_ncasc = abs(@m.xbias.xm10.msky130_fd_pr__nfet_01v8[id])
let wave_out_ota1 = abs(i(vmeas_ota1))
let wave_out_ota2 = abs(i(vmeas_ota2))
let wave_out_sum = abs(i(vmeas_sum))
let wave_out_cmp = abs(i(vmeas_cmp))
* the ibias diode carries all of ota1's bias input
let wave_ota1_bd = abs(i(vmeas_ota1))
let wave_ota1_vcn = abs(i(vreplica_vcn))
let wave_ota1_vbn = abs(i(vreplica_vbn))
let wave_ota1_vcp = abs(i(vreplica_vcp))
let wave_ota1_vbp = abs(i(vreplica_vbp))
let wave_ota1_tail = abs(i(vreplica_tail))
foreach ota ota2 sum
  let wave_{$ota}_bd = abs(@m.x{$ota}.xbd.msky130_fd_pr__pfet_01v8_lvt[id])
  let wave_{$ota}_vcn = abs(@m.x{$ota}.xbcn.msky130_fd_pr__pfet_01v8_lvt[id])
  let wave_{$ota}_vbn = abs(@m.x{$ota}.xbbn.msky130_fd_pr__pfet_01v8_lvt[id])
  let wave_{$ota}_vcp = abs(@m.x{$ota}.xbcp.msky130_fd_pr__pfet_01v8_lvt[id])
  let wave_{$ota}_vbp = abs(@m.x{$ota}.xbpd.msky130_fd_pr__pfet_01v8_lvt[id])
  let wave_{$ota}_tail = abs(@m.x{$ota}.xtail.msky130_fd_pr__pfet_01v8_lvt[id])
end
let wave_cmp_bd = abs(@m.xcmp.xm1.msky130_fd_pr__nfet_01v8[id])
let wave_cmp_tail = abs(@m.xcmp.xm2.msky130_fd_pr__nfet_01v8[id])

* last crossing into the 2% band, per branch, interpolated between time points
* a branch whose wave is missing or short is counted and voids the figures
* a branch under 0.3 of design counts as stuck, because the slow corner leaves ota2's inner branches at 0.49
let latest = 0
let stuck = 0
let missing = 0
foreach branch core_a core_b pcasc ncasc out_ota1 out_ota2 out_sum out_cmp ota1_bd ota1_vcn ota1_vbn ota1_vcp ota1_vbp ota1_tail ota2_bd ota2_vcn ota2_vbn ota2_vcp ota2_vbp ota2_tail sum_bd sum_vcn sum_vbn sum_vcp sum_vbp sum_tail cmp_bd cmp_tail
  let wave = 0
  let wave = wave_$branch
  if length(wave) ne length(time)
    let missing = missing + 1
    echo "branch $branch has no probe"
  else
    let final = wave[last]
    let excess = abs(wave - final) - 0.02*final
    let k = vecmax(index*(excess gt 0))
    let outside = time[k]
    if k lt last
      let outside = time[k] + (time[k+1] - time[k])*excess[k]/(excess[k] - excess[k+1])
    end
    let drift = 100*vecmax(abs(wave - final)*(time ge start_time + 20u))/(final + 1e-15)
    if outside gt latest
      let latest = outside
    end
    let ratio = final/design_$branch
    if ratio lt 0.3
      let stuck = stuck + 1
    end
    echo "branch $branch final $&final A, $&ratio of design, inside 2% from $&outside s, $&drift % off from 20 us on"
  end
end
let supply_current = abs(i(vbias_supply)[last])
echo "bias supply $&supply_current A"

* figures only from a run that reached its stop time with every probe
if end_time lt 0.999*stop_time
  echo "run stopped early at $&end_time s, no figures"
else
  if missing gt 0
    echo "$&missing branches without a probe, no figures"
  else
    let settle = (latest - start_time)*1e6
    if settle lt 0
      let settle = 0
    end
    echo "settle_us = $&settle"
    echo "stuck_branches = $&stuck"
  end
end

.endc
.end
