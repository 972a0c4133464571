lakelight integrator ota open loop
.include ../spice/lakelight_ota.spice

.param vdd=1.8
.param level=1.0

vsupply supply 0 {vdd}
rsupply supply vdd 1
vmeter vdd vdd_ota 0

xbias vdd 0 vbp lakelight_bias
xota vdd_ota 0 0 inn out vbp lakelight_ota

* cint in series with sum (photodiode, cref, input pair), plus comparator and wiring
cload out 0 3.4p
cwire out 0 40f

* dc servo through the inductor holds out at level
lservo out servo 1g
vservo servo inn {level}
cinject inn drive 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
save v(out) v(inn) i(vmeter)
op
let supply_ua = i(vmeter)*1e6
let out_v = v(out)
echo "supply_ua = $&supply_ua"
echo "out_v = $&out_v"

ac dec 20 1m 10g
let gain = -v(out)/v(inn)
let gain_db_curve = db(gain)
let gain_phase = 180/pi*ph(gain)
meas ac a0_db find gain_db_curve at=1m
meas ac unity_hz when gain_db_curve=0 cross=last
meas ac phase_at_unity find gain_phase when gain_db_curve=0 cross=last
let unity_mhz = unity_hz/1e6
let phase_margin_deg = 180 + phase_at_unity
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
