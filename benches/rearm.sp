lakelight bias re-arm after supply dips
.include ../spice/lakelight_ota.spice

.param vdd=1.8

* supply: ramp, then dips with 1 us edges to 0 V for 2 us, to 0.4 V for 10 us and to 0.8 V for 10 us
* Each dip starts about 96 us after the supply came back from the one before, so the bias has settled.
Vsup supply 0 PWL(0 0 10u {vdd}
+ 100u {vdd} 101u 0 103u 0 104u {vdd}
+ 200u {vdd} 201u 0.4 211u 0.4 212u {vdd}
+ 300u {vdd} 301u 0.8 311u 0.8 312u {vdd})
Rsup supply vdd 1
Vbias vdd bias_vdd 0

Xbias bias_vdd 0 vbp lakelight_bias

* ota load, inputs on ground
Xota vdd 0 0 0 out vbp lakelight_ota
Cout out 0 80p

* no device inside the bias is probed, because an extracted bias has its devices renumbered
.save i(Vbias)

.control
set num_threads=1
tran 20n 400u

* 20 us after each return, and the final value just before the next dip, averaged over 1 us against trapezoidal ringing
meas tran ibias_0v avg i(Vbias) from=123u to=124u
meas tran final_0v avg i(Vbias) from=199u to=200u
meas tran ibias_0v4 avg i(Vbias) from=231u to=232u
meas tran final_0v4 avg i(Vbias) from=299u to=300u
meas tran ibias_0v8 avg i(Vbias) from=331u to=332u
meas tran final_0v8 avg i(Vbias) from=399u to=400u

* a final current under half the design current means the bias never came back
let error_0v_pct = 100*abs(ibias_0v - final_0v)/abs(final_0v)
if abs(final_0v) < 10u
  let error_0v_pct = 100
end
let error_0v4_pct = 100*abs(ibias_0v4 - final_0v4)/abs(final_0v4)
if abs(final_0v4) < 10u
  let error_0v4_pct = 100
end
let error_0v8_pct = 100*abs(ibias_0v8 - final_0v8)/abs(final_0v8)
if abs(final_0v8) < 10u
  let error_0v8_pct = 100
end

let settle_error_pct = error_0v_pct
if error_0v4_pct > settle_error_pct
  let settle_error_pct = error_0v4_pct
end
if error_0v8_pct > settle_error_pct
  let settle_error_pct = error_0v8_pct
end

let bias_ua = abs(final_0v8)*1e6
echo "settle_error_pct = $&settle_error_pct"
echo "error_0v_pct = $&error_0v_pct"
echo "error_0v4_pct = $&error_0v4_pct"
echo "error_0v8_pct = $&error_0v8_pct"
echo "bias_ua = $&bias_ua"
.endc

.end
