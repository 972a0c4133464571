lakelight integrator loop gain

.param vdd=1.8
.param packet=1 level=1.0

* loads of the open copy: wire estimates, which the loop command replaces with the drawn core's extracted ones
.param sum_load=10f out_load=20f sum_out_load=0

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 1.0
rreference reference vref 10
creference vref 0 100n

* static phase lines: fire, or dump with fire open
vp1 p1 0 0
vp1b p1b 0 {vdd}
vfire fire 0 {vdd*packet}
vfireb fireb 0 {vdd*(1-packet)}
vdump dump 0 {vdd*(1-packet)}

* core closed at dc
xbias vdd 0 vbp lakelight_bias
xcore vdd 0 vbp vref in out p1 p1b fire fireb dump lakelight_core
ipd in 0 0
cpd in 0 1p
rpd in 0 1g
ccomparator out 0 20f
lservo out servo 1g
vservo servo in {level}

* The loop is opened at out on a copy of the core built from its own cells, because OUT is one net inside lakelight_core.
xbias_open vdd 0 vbp_open lakelight_bias
xota vdd 0 0 sum drive vbp_open lakelight_ota
vinject load drive dc 0 ac 1
iinject 0 load dc 0 ac 0
xdac vdd 0 vref sum p1 p1b fire fireb dump lakelight_dac_open
xcint load sum lakelight_cint
csum sum 0 {sum_load}
cout load 0 {out_load}
csum_out load sum {sum_out_load}
ccomparator_open load 0 20f
ipd_open sum 0 0
cpd_open sum 0 1p
rpd_open sum 0 1g
lservo_open load servo_open 1g
vservo_open servo_open sum {level}

.control
set num_threads=1
save v(out) v(in) v(drive) v(load) v(sum) i(vinject)
op
let out_v = v(out)
let sum_v = v(in)
echo "out_v = $&out_v"
echo "sum_v = $&sum_v"

* tian: voltage injection, then current injection
foreach state 1 0
  alterparam packet = $state
  reset
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 20 1m 10g
  let feedback = v(sum)/v(load)
  let tv = -v(drive)/v(load)
  set voltage_run = $curplot
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 1m 10g
  let ti = i(vinject)/(1 - i(vinject))
  let tv = {$voltage_run}.tv
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  * the loop gain over the feedback factor is the ota gain with its real load
  let ota_gain = loop_gain/{$voltage_run}.feedback
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*ph(loop_gain)
  let ota_db = db(ota_gain)
  meas ac gain_db find loop_db at=1m
  meas ac phase_deg find loop_phase when loop_db=0 cross=last
  meas ac loop_unity when loop_db=0 cross=last
  meas ac ota_unity when ota_db=0 cross=last
  meas ac ota_gain_db find ota_db at=1m
  * ph() wraps at 180 degrees, so a lag beyond it comes back here as a negative margin
  let pm_deg = 180 + phase_deg
  if pm_deg > 180
    let pm_deg = pm_deg - 360
  end
  * nominal cint, 80 pF
  let cint_wt_ms = 80p*2*pi*ota_unity*1e3
  echo "packet = $state"
  echo "pm_deg = $&pm_deg"
  echo "cint_wt_ms = $&cint_wt_ms"
  set bode = loop_packet_{$state}.data
  wrdata $bode loop_db loop_phase
end

* ota gain at the ends of the output range
foreach target 0.6 1.4
  alterparam level = $target
  reset
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  op
  let level_v = v(load)
  echo "level_v = $&level_v"
  * the output source's saturation voltage against what the output leaves it
  let xm7_vdsat_v = abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8[vdsat])
  let xm7_vds_v = abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8[vds])
  echo "xm7_vdsat_v = $&xm7_vdsat_v"
  echo "xm7_vds_v = $&xm7_vds_v"
  ac dec 5 1m 1
  let ota_db = db(-v(drive)/v(sum))
  meas ac gain_db find ota_db at=1m
end
.endc

.end
