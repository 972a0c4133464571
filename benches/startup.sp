lakelight bias start-up
.include ../spice/lakelight_ota.spice

.param vdd=1.8

* supply ramp, 0 to vdd in 10 us
Vsup supply 0 PWL(0 0 10u {vdd})
Rsup supply vdd 1
Vbias vdd bias_vdd 0

Xbias bias_vdd 0 vbp lakelight_bias

* ota load, inputs on ground
Xota vdd 0 0 0 out vbp lakelight_ota
Cout out 0 80p

* one vbp unit with its drain at half the supply
XMunit unit vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vunit unit 0 PWL(0 0 10u {vdd/2})

* no device inside the bias is probed, because an extracted bias has its devices renumbered
.save i(Vbias) i(Vunit)

.control
set num_threads=1
tran 20n 300u

* averages over 1 us, because trapezoidal ringing after a fast ramp can toggle i(Vbias) from step to step
meas tran ibias_30 avg i(Vbias) from=29u to=30u
meas tran ibias_300 avg i(Vbias) from=299u to=300u
meas tran iunit_300 avg i(Vunit) from=299u to=300u

let settle_error_pct = 100*abs(ibias_30 - ibias_300)/abs(ibias_300)
if abs(ibias_300) < 10u
  let settle_error_pct = 100
end
let bias_ua = abs(ibias_300)*1e6
let unit_ua = abs(iunit_300)*1e6
echo "settle_error_pct = $&settle_error_pct"
echo "bias_ua = $&bias_ua"
echo "unit_ua = $&unit_ua"
let bias_current = abs(i(Vbias))
let unit_current = abs(i(Vunit))
wrdata startup.data bias_current unit_current
.endc

.end
