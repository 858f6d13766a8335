comparator decision delay, sign and supply current at 1 mV

.param period = 390.625n
.param small = 1m
.param large = 300m

* supplies, the comparator on its own sense source
vdd vdd 0 {vdd}
vsense vdd vddcmp 0
vss vss 0 0
vcm vcm 0 {vdd/2}

* clock and reset through real source impedances
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
rclk clksrc clk 50
vreset resetsrc 0 pwl(0 0 {0.25*period} 0 {0.25*period+2n} {vdd} {1.25*period} {vdd} {1.25*period+2n} 0)
rreset resetsrc reset 1k

* clock generator and its loads
xclk vdd vss clk reset bit bitb p1 p1b p1a p2 p2b p2a p2ab dacp dacpb dacn dacnb rst rstb dout clockgen
cp1 p1 vss 200f
cp1b p1b vss 200f
cp1a p1a vss 200f
cp2 p2 vss 200f
cp2b p2b vss 200f
cp2a p2a vss 200f
cp2ab p2ab vss 200f
cdacp dacp vss 200f
cdacpb dacpb vss 200f
cdacn dacn vss 200f
cdacnb dacnb vss 200f
crst rst vss 200f
crstb rstb vss 200f
cdout dout vss 50f

* bias current from the bias cell, whose other outputs are terminated like the blocks they feed
xbias vdd vss ib_ota1 ib_ota2 ib_sum ibias bias
xload_ota1 ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ota2 ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_sum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cibias ibias vss 20f

* adder output, set during p2 of each clock for the decision at the next rising edge
* each p1 drives the input hard the other way first, so the decision must not remember it
* decisions at 3, 4, 5 and 6 periods: +small, -small, +small, -small
vdiff diff 0 pwl(0 0
+ {2.5*period} 0 {2.5*period+2n} {small}
+ {3*period+5n} {small} {3*period+7n} {-large} {3.5*period} {-large} {3.5*period+2n} {-small}
+ {4*period+5n} {-small} {4*period+7n} {large} {4.5*period} {large} {4.5*period+2n} {small}
+ {5*period+5n} {small} {5*period+7n} {-large} {5.5*period} {-large} {5.5*period+2n} {-small})
bwp wpsrc 0 v=v(vcm)+v(diff)/2
bwn wnsrc 0 v=v(vcm)-v(diff)/2
rwp wpsrc wp 1k
rwn wnsrc wn 1k
cwp wp vss 30f
cwn wn vss 30f

xdut vddcmp vss wp wn p2a p2ab rst ibias bit bitb comparator
cbit bit vss 10f
cbitb bitb vss 10f

* the step control resolves every edge, so a 5 ns step limit gives the decision delay and margin
* of a 0.5 ns limit within 0.05 ns at every locked and crossed corner, in about half the time
.control
save clk p1 p2a bit bitb wp wn i(vsense)
tran 0.5n 2.4u 0 5n
let period = 390.625e-9
let vmid = 0.5*vecmax(v(clk))

* sign of each decision 20 ns after it, and the reset state
let tcheck = 2*period+20e-9
meas tran bit_reset find v(bit) at=$&tcheck
let wrong = 0
let reset_errors = 0
if bit_reset gt vmid
  let reset_errors = 1
end
foreach k 3 4 5 6
  let tcheck = $k*period+20e-9
  meas tran bit_$k find v(bit) at=$&tcheck
  meas tran bitb_$k find v(bitb) at=$&tcheck
end
let wrong = wrong + (bit_3 lt vmid) + (bitb_3 gt vmid)
let wrong = wrong + (bit_4 gt vmid) + (bitb_4 lt vmid)
let wrong = wrong + (bit_5 lt vmid) + (bitb_5 gt vmid)
let wrong = wrong + (bit_6 gt vmid) + (bitb_6 lt vmid)

* decision delay, p2a falling to the later of bit and bitb, and its margin to p1 rising
let delay = 0
let margin = period
if wrong = 0
  foreach k 3 5
    let tstart = $k*period-10e-9
    meas tran edge_$k when v(p2a)=$&vmid fall=1 td=$&tstart
    meas tran bitcross_$k when v(bit)=$&vmid rise=1 td=$&tstart
    meas tran bitbcross_$k when v(bitb)=$&vmid fall=1 td=$&tstart
    let delay = max(delay, max(bitcross_$k, bitbcross_$k) - edge_$k)
    meas tran p1on_$k when v(p1)=$&vmid rise=1 td=$&tstart
    let margin = min(margin, p1on_$k - max(bitcross_$k, bitbcross_$k))
  end
  foreach k 4 6
    let tstart = $k*period-10e-9
    meas tran edge_$k when v(p2a)=$&vmid fall=1 td=$&tstart
    meas tran bitcross_$k when v(bit)=$&vmid fall=1 td=$&tstart
    meas tran bitbcross_$k when v(bitb)=$&vmid rise=1 td=$&tstart
    let delay = max(delay, max(bitcross_$k, bitbcross_$k) - edge_$k)
    meas tran p1on_$k when v(p1)=$&vmid rise=1 td=$&tstart
    let margin = min(margin, p1on_$k - max(bitcross_$k, bitbcross_$k))
  end
  let delay = delay*1e9
  let margin = margin*1e9
end

* average over three whole clocks after reset
let tstart = 3*period
let tstop = 6*period
meas tran iavg avg i(vsense) from=$&tstart to=$&tstop
let supply = abs(iavg)*1e6

echo "wrong_decisions = $&wrong"
echo "reset_errors = $&reset_errors"
if wrong = 0
  echo "delay_ns = $&delay"
  echo "margin_ns = $&margin"
end
echo "supply_ua = $&supply"
.endc

.end
