lakelight model parameters: packet, integrating capacitance, phase timing and SUM clamp

.param vdd=1.8

* supply, reference and clock
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 1.0
rreference reference vref 10
creference vref 0 100n
vclock clock_source 0 pulse(0 {vdd} 99.5n 1n 1n 99n 200n)
rclock clock_source clk 50

* decision: four packets from cycle 4, then every cycle from cycle 16
vdecision decision_source 0 pwl(0 0 1000.5n 0 1001n {vdd} 1800.5n {vdd} 1801n 0 3400.5n 0 3401n {vdd})
rdecision decision_source d 50

* photodiode: 0 A, then 2 uA from cycle 10 for the ramp, then 100 uA from cycle 16
ipd in 0 pwl(0 0 2099n 0 2100n 2u 3299n 2u 3300n 100u)
cpd in 0 1p
rpd in 0 1g

xbias vdd 0 vbp lakelight_bias
xcore vdd 0 vbp vref in out p1 p1b fire fireb dump lakelight_core
xphases vdd 0 clk d p1 p1b fire fireb dump lakelight_phases
ccomparator out 0 20f

.ic v(out)=1.0 v(in)=0
.options klu

.control
set num_threads=1
save v(clk) v(d) v(out) v(in) v(p1) v(fire)
tran 0.5n 4.55u 0 2n
wrdata packet.data v(clk) v(d) v(out) v(in) v(p1) v(fire)
.endc

.end
