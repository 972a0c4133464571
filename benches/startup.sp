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
Cout out 0 40p

* one vbp unit with its drain at half the supply
XMunit unit vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vunit unit 0 PWL(0 0 10u {vdd/2})

.save i(Vbias) i(Vunit) @m.xbias.xms1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xms3.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
tran 20n 300u

let startup = abs(@m.xbias.xms1.msky130_fd_pr__nfet_01v8[id])
let standing = abs(@m.xbias.xms3.msky130_fd_pr__pfet_01v8[id])
* averages over 1 us, because trapezoidal ringing after a fast ramp can toggle i(Vbias) from step to step
meas tran ibias_30 avg i(Vbias) from=29u to=30u
meas tran ibias_300 avg i(Vbias) from=299u to=300u
meas tran istart_300 avg startup from=299u to=300u
meas tran istanding_300 avg standing from=299u to=300u
meas tran iunit_300 avg i(Vunit) from=299u to=300u

let settle_error_pct = 100*abs(ibias_30 - ibias_300)/abs(ibias_300)
if abs(ibias_300) < 10u
  let settle_error_pct = 100
end
let bias_ua = abs(ibias_300)*1e6
let startup_na = abs(istart_300)*1e9
let standing_na = abs(istanding_300)*1e9
let unit_ua = abs(iunit_300)*1e6
echo "settle_error_pct = $&settle_error_pct"
echo "bias_ua = $&bias_ua"
echo "startup_na = $&startup_na"
echo "standing_na = $&standing_na"
echo "unit_ua = $&unit_ua"
let bias_current = abs(i(Vbias))
let unit_current = abs(i(Vunit))
wrdata startup.data bias_current unit_current
.endc

.end
