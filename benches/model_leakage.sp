lakelight model parameters: leakage into SUM with the fire switch open

.param vdd=1.8

vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 1.0
rreference reference vref 10

* P1 held: plate A on VREF, the fire T-switch open with its middle node clamped
vp1 p1 0 {vdd}
vp1b p1b 0 0
vfire fire 0 0
vfireb fireb 0 {vdd}
vdump dump 0 0

* SUM held at VSS and OUT at VREF, so the source at SUM carries only leakage
xbias vdd 0 vbp lakelight_bias
xcore vdd 0 vbp vref in out p1 p1b fire fireb dump lakelight_core
vsum in 0 0
vout out 0 1.0

.control
set num_threads=1
op
let leak_pa = -i(vsum)*1e12
echo "leak_pa = $&leak_pa"
.endc

.end
