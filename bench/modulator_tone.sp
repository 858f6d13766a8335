lodsig modulator, sine input, reset then 192 clocks
.param period=390.625n
.param amplitude={tone_amplitude}
.param frequency={tone_frequency}
.param tfirst={4*period}
.param tstop={195.2*period}
.csparam period={period}
.csparam tfirst={tfirst}
.csparam tstop={tstop}
.csparam twindow={67.2*period}

* supply, clock and reset through real source impedances
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vclk clks 0 pulse(0 {vdd} {period/4} 2n 2n {period/2-2n} {period})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {2.5*period} {vdd} {2.5*period+2n} 0)
rrst rsts reset 1k

* pga output, 0.9 V common mode, a tone at its peak when reset is released, and the reference
vinp inps 0 sin(0.9 {0.4*amplitude} {frequency} 0 0 {90-360*frequency*2.5*period})
vinn inns 0 sin(0.9 {-0.4*amplitude} {frequency} 0 0 {90-360*frequency*2.5*period})
rinp inps inp 200
rinn inns inn 200
vrefp refps 0 1.3
vrefn refns 0 0.5
rrefp refps refp 10
rrefn refns refn 10

* lodsig is no cell of the configuration, so that int1 and ota1 come in as drawn
.include circuit/lodsig.spice
xdut vdd 0 clk reset inp inn refp refn dout lodsig
cdout dout 0 10f

* gear at the configuration's reltol of 1e-4 and the default trtol of 7 is the loosest step control
* that keeps every decision right: trapezoidal steps drove the latch's floating tail node to 3.8 V,
* and a reltol of 1e-3 or 3e-4 or a trtol of 30 let a latch flip or regenerate inside one step
* device bypass ran every locked corner at both levels without a wrong decision, in about 20 CPU
* minutes a run with four to six runs going, and rows retime_errors and decision_errors guard it
.options method=gear klu bypass=1
.include bench/modulator_run.ctl
.endc
.end
