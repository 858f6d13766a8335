clock generator phases, non-overlap, complements and reset

.param period = 390.625n

* supplies
vdd vdd 0 {vdd}
vsense vdd vddgen 0
vss vss 0 0

* clock through 50 ohm with 2 ns edges
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
rclk clksrc clk 50

* reset raised at 0.75 periods and dropped at 2.25 periods
vreset resetsrc 0 pwl(0 0 {0.75*period} 0 {0.75*period+2n} {vdd} {2.25*period} {vdd} {2.25*period+2n} 0)
rreset resetsrc reset 1k

* decision settles 1 ns after the rising clock edge, 1 in the fifth clock and 0 in the sixth
vbit bitsrc 0 pwl(0 0 {5*period+1n} 0 {5*period+1.5n} {vdd} {6*period+1n} {vdd} {6*period+1.5n} 0)
vbitb bitbsrc 0 pwl(0 {vdd} {5*period+1.2n} {vdd} {5*period+1.7n} 0 {6*period+0.8n} 0 {6*period+1.3n} {vdd})
rbit bitsrc bit 1k
rbitb bitbsrc bitb 1k
cbit bit vss 10f
cbitb bitb vss 10f

xdut vddgen vss clk reset bit bitb p1 p1b p1a p2 p2b p2a p2ab dacp dacpb dacn dacnb rst rstb dout clockgen

* switch gates and wire on every output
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

* the step control resolves every edge, so a 5 ns step limit gives the timing of a 0.5 ns limit
* within 0.006 ns at every locked and crossed corner, in about half the time
.control
save clk rst p1 p1b p1a p2 p2b p2a p2ab dacp dacpb dacn dacnb dout i(vsense)
tran 0.5n 2.74u 0 5n
let period = 390.625e-9
let vmid = 0.5*vecmax(v(clk))
let vlow = 0.1*vecmax(v(clk))
let vhigh = 0.9*vecmax(v(clk))

* rst is asserted and released on the falling clock edges at 2.5 and 3.5 periods
let tstart = 2.2*period
meas tran clk_assert when v(clk)=$&vmid fall=1 td=$&tstart
meas tran rst_assert when v(rst)=$&vmid rise=1 td=$&tstart
let tstart = 3.2*period
meas tran clk_release when v(clk)=$&vmid fall=1 td=$&tstart
meas tran rst_release when v(rst)=$&vmid fall=1 td=$&tstart
let assert_ns = (rst_assert - clk_assert)*1e9
let release_ns = (rst_release - clk_release)*1e9
let on_falling = (assert_ns gt 0) * (assert_ns lt 20) * (release_ns gt 0) * (release_ns lt 20)

* levels of the dac drives, dout and rst, against the bit pattern
let errors = 0
let tcheck = 5.25*period
foreach n dacp dacpb dacn dacnb
  meas tran high_$n find v($n) at=$&tcheck
end
let errors = errors + (high_dacp lt vmid) + (high_dacpb gt vmid) + (high_dacn gt vmid) + (high_dacnb lt vmid)
let tcheck = 5.75*period
foreach n dacp dacn dout
  meas tran hold_$n find v($n) at=$&tcheck
end
let errors = errors + (hold_dacp gt vmid) + (hold_dacn gt vmid) + (hold_dout lt vmid)
let tcheck = 6.25*period
foreach n dacp dacpb dacn dacnb
  meas tran low_$n find v($n) at=$&tcheck
end
let errors = errors + (low_dacp gt vmid) + (low_dacpb lt vmid) + (low_dacn lt vmid) + (low_dacnb gt vmid)
let tcheck = 6.75*period
meas tran last_dout find v(dout) at=$&tcheck
let tcheck = 3*period
meas tran rst_on find v(rst) at=$&tcheck
let tcheck = 4*period
meas tran rst_off find v(rst) at=$&tcheck
let errors = errors + (last_dout gt vmid) + (rst_on lt vmid) + (rst_off gt vmid)

* fifth clock with dacp, sixth with dacn
let tstart = 4.9*period
foreach n p1 p1b p1a p2 p2b p2a p2ab dacp dacpb
  meas tran r5_$n when v($n)=$&vmid rise=1 td=$&tstart
  meas tran f5_$n when v($n)=$&vmid fall=1 td=$&tstart
end
let tstart = 5.9*period
foreach n dacn dacnb
  meas tran r6_$n when v($n)=$&vmid rise=1 td=$&tstart
  meas tran f6_$n when v($n)=$&vmid fall=1 td=$&tstart
end

* gaps, from the last line turning one phase off to the first turning the other on
let p2off = max(f5_p2, r5_p2b)
let p1on = min(min(r5_p1, f5_p1b), min(r5_p1a, r5_dacp))
let p1off = max(max(f5_p1, r5_p1b), max(f5_dacp, r5_dacpb))
let p2on = min(min(r5_p2, f5_p2b), min(r5_p2a, f5_p2ab))
let gap21 = p1on - p2off
let gap12 = p2on - p1off
let gap = min(gap12, gap21)*1e9

* advance, from p1a or p2a falling to the first line of the same phase turning off
let p1first = min(min(f5_p1, r5_p1b), min(f5_dacp, r5_dacpb))
let p2first = min(f5_p2, r5_p2b)
let advance = min(p1first - f5_p1a, p2first - f5_p2a)*1e9
let align = max(abs(r5_p1a - r5_p1), abs(r5_p2a - r5_p2))*1e9

* complement skew
let skew = 0
let skew = max(skew, max(abs(r5_p1 - f5_p1b), abs(f5_p1 - r5_p1b)))
let skew = max(skew, max(abs(r5_p2 - f5_p2b), abs(f5_p2 - r5_p2b)))
let skew = max(skew, max(abs(r5_p2a - f5_p2ab), abs(f5_p2a - r5_p2ab)))
let skew = max(skew, max(abs(r5_dacp - f5_dacpb), abs(f5_dacp - r5_dacpb)))
let skew = max(skew, max(abs(r6_dacn - f6_dacnb), abs(f6_dacn - r6_dacnb)))
let skew = skew*1e9

* slowest 10 to 90 percent edge on a phase line
let tstart = 4.9*period
let edge = 0
foreach n p1 p1b p1a p2 p2b p2a p2ab dacp dacpb
  meas tran tr_$n trig v($n) val=$&vlow rise=1 td=$&tstart targ v($n) val=$&vhigh rise=1 td=$&tstart
  meas tran tf_$n trig v($n) val=$&vhigh fall=1 td=$&tstart targ v($n) val=$&vlow fall=1 td=$&tstart
  let edge = max(edge, max(tr_$n, tf_$n))
end
let edge = edge*1e9

* supply current over the fifth and sixth clocks
let tstart = 5*period
let tstop = 7*period
meas tran iavg avg i(vsense) from=$&tstart to=$&tstop
let supply = abs(iavg)*1e6

echo "gap_ns = $&gap"
echo "advance_ns = $&advance"
echo "skew_ns = $&skew"
echo "rise_align_ns = $&align"
echo "edge_ns = $&edge"
echo "rst_assert_ns = $&assert_ns"
echo "rst_release_ns = $&release_ns"
echo "rst_on_falling_edge = $&on_falling"
echo "logic_errors = $&errors"
echo "supply_ua = $&supply"
.endc

.end
