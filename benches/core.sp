lakelight core packet at 10 nA and 10 uA
* the bias is a fixture of this bench: the core is the one block judged here
.include ../spice/lakelight_bias.spice

.param vdd=1.8

* 10 uA: fire, fire, dump, fire, fire, repeated every 1 us

* supply and reference
vsupply_10ua supply_10ua 0 {vdd}
rsupply_10ua supply_10ua vdd_10ua 1
vreference_10ua reference_10ua 0 1.0
rreference_10ua reference_10ua vref_10ua 10
creference_10ua vref_10ua 0 100n

* phase lines
* The fire pattern starts 50 ns into a cycle (td) so that every repeat joins in the middle of P1.
vp1_10ua p1_source_10ua 0 pulse({vdd} 0 6.5n 1n 1n 85n 200n)
vp1b_10ua p1b_source_10ua 0 pulse(0 {vdd} 6.5n 1n 1n 85n 200n)
vfire_10ua fire_source_10ua 0 pwl(0 {vdd}
+ 56.5n {vdd} 57.5n 0 142.5n 0 143.5n {vdd}
+ 256.5n {vdd} 257.5n 0 342.5n 0 343.5n {vdd}
+ 656.5n {vdd} 657.5n 0 742.5n 0 743.5n {vdd}
+ 856.5n {vdd} 857.5n 0 942.5n 0 943.5n {vdd}
+ 1000n {vdd}) r=0 td=50n
vfireb_10ua fireb_source_10ua 0 pwl(0 0
+ 46.5n 0 47.5n {vdd} 155.5n {vdd} 156.5n 0
+ 246.5n 0 247.5n {vdd} 355.5n {vdd} 356.5n 0
+ 646.5n 0 647.5n {vdd} 755.5n {vdd} 756.5n 0
+ 846.5n 0 847.5n {vdd} 955.5n {vdd} 956.5n 0
+ 1000n 0) r=0 td=50n
vdump_10ua dump_source_10ua 0 pulse({vdd} 0 506.5n 1n 1n 85n 1000n)
rp1_10ua p1_source_10ua p1_in_10ua 50
rp1b_10ua p1b_source_10ua p1b_in_10ua 50
rfire_10ua fire_source_10ua fire_in_10ua 50
rfireb_10ua fireb_source_10ua fireb_in_10ua 50
rdump_10ua dump_source_10ua dump_in_10ua 50
xp1_10ua p1_in_10ua 0 0 vdd_10ua vdd_10ua p1_10ua sky130_fd_sc_hd__inv_2
xp1b_10ua p1b_in_10ua 0 0 vdd_10ua vdd_10ua p1b_10ua sky130_fd_sc_hd__inv_2
xfire_10ua fire_in_10ua 0 0 vdd_10ua vdd_10ua fire_10ua sky130_fd_sc_hd__inv_2
xfireb_10ua fireb_in_10ua 0 0 vdd_10ua vdd_10ua fireb_10ua sky130_fd_sc_hd__inv_2
xdump_10ua dump_in_10ua 0 0 vdd_10ua vdd_10ua dump_10ua sky130_fd_sc_hd__inv_2

* core, bias and loads
xbias_10ua vdd_10ua 0 vbp_10ua lakelight_bias
xcore_10ua vdd_10ua 0 vbp_10ua vref_10ua in_10ua out_10ua p1_10ua p1b_10ua fire_10ua fireb_10ua dump_10ua lakelight_core
ipd_10ua in_10ua 0 10u
cpd_10ua in_10ua 0 1p
rpd_10ua in_10ua 0 1g
ccomparator_10ua out_10ua 0 20f
cp1_10ua p1_10ua 0 20f
cp1b_10ua p1b_10ua 0 20f
cfire_10ua fire_10ua 0 20f
cfireb_10ua fireb_10ua 0 20f
cdump_10ua dump_10ua 0 20f

* 10 nA: dump for 6 cycles, then fire once

* supply and reference
vsupply_10na supply_10na 0 {vdd}
rsupply_10na supply_10na vdd_10na 1
vreference_10na reference_10na 0 1.0
rreference_10na reference_10na vref_10na 10
creference_10na vref_10na 0 100n

* phase lines
vp1_10na p1_source_10na 0 pulse({vdd} 0 6.5n 1n 1n 85n 200n)
vp1b_10na p1b_source_10na 0 pulse(0 {vdd} 6.5n 1n 1n 85n 200n)
vfire_10na fire_source_10na 0 pulse({vdd} 0 1306.5n 1n 1n 85n 200n 1)
vfireb_10na fireb_source_10na 0 pwl(0 0 1296.5n 0 1297.5n {vdd})
vdump_10na dump_source_10na 0 pulse({vdd} 0 106.5n 1n 1n 85n 200n 6)
rp1_10na p1_source_10na p1_in_10na 50
rp1b_10na p1b_source_10na p1b_in_10na 50
rfire_10na fire_source_10na fire_in_10na 50
rfireb_10na fireb_source_10na fireb_in_10na 50
rdump_10na dump_source_10na dump_in_10na 50
xp1_10na p1_in_10na 0 0 vdd_10na vdd_10na p1_10na sky130_fd_sc_hd__inv_2
xp1b_10na p1b_in_10na 0 0 vdd_10na vdd_10na p1b_10na sky130_fd_sc_hd__inv_2
xfire_10na fire_in_10na 0 0 vdd_10na vdd_10na fire_10na sky130_fd_sc_hd__inv_2
xfireb_10na fireb_in_10na 0 0 vdd_10na vdd_10na fireb_10na sky130_fd_sc_hd__inv_2
xdump_10na dump_in_10na 0 0 vdd_10na vdd_10na dump_10na sky130_fd_sc_hd__inv_2

* core, bias and loads
xbias_10na vdd_10na 0 vbp_10na lakelight_bias
xcore_10na vdd_10na 0 vbp_10na vref_10na in_10na out_10na p1_10na p1b_10na fire_10na fireb_10na dump_10na lakelight_core
ipd_10na in_10na 0 10n
cpd_10na in_10na 0 1p
rpd_10na in_10na 0 1g
ccomparator_10na out_10na 0 20f
cp1_10na p1_10na 0 20f
cp1b_10na p1b_10na 0 20f
cfire_10na fire_10na 0 20f
cfireb_10na fireb_10na 0 20f
cdump_10na dump_10na 0 20f

* settled start
* VREF starts where 2.5 pC every 200 ns leaves it just ahead of P1, because the 100 nF takes 1 us to settle through 10 Ohm.
.ic v(out_10ua)=1.0 v(in_10ua)=0 v(xcore_10ua.xdac.plate_a)=1.0 v(vref_10ua)=0.999887
.ic v(out_10na)=1.0 v(in_10na)=0 v(xcore_10na.xdac.plate_a)=1.0 v(vref_10na)=0.999887

.control
set num_threads=1
save v(out_10ua) v(in_10ua) v(vref_10ua) v(xcore_10ua.xdac.plate_a)
save v(out_10na) v(in_10na) v(vref_10na) v(xcore_10na.xdac.plate_a)
tran 0.1n 1.5u 0 0.1n

* two warm-up cycles, then one period of the 10 uA pattern
* OUT is read 80 ns into each cycle, once P1's edge has died away on SUM. Read 12.5 ns after the fire switch opens, the loop's ringing left
* a few microvolts on OUT that differed between 10 uA and 10 nA and moved packet_growth by up to 0.03%.
compose fires_10ua values 1 1 0 1 1
let out_shift_10ua = v(out_10ua) - 1
let out_shift_10na = v(out_10na) - 1
let shortfall_10ua = 1 - v(xcore_10ua.xdac.plate_a)/v(vref_10ua)
let shortfall_10na = 1 - v(xcore_10na.xdac.plate_a)/v(vref_10na)
let fire_step_10ua = 0
let dump_step_10ua = 0
let fire_step_10na = 0
let dump_step_10na = 0
let fire_cycles_10ua = 0
let sum_end_10ua = 0
let shortfall = 0
let kick = 0
let dump_cycles_10na = 0
let cycle = 2
while cycle < 7
  let begin = cycle*200n
  let previous = begin + 80n
  let read = begin + 280n
  meas tran out_before_10ua find out_shift_10ua at=$&previous
  meas tran out_after_10ua find out_shift_10ua at=$&read
  meas tran out_before_10na find out_shift_10na at=$&previous
  meas tran out_after_10na find out_shift_10na at=$&read

  * plate a just before s_ref opens
  let p1_end = begin + 92.5n
  foreach current 10ua 10na
    meas tran plate_error find shortfall_{$current} at=$&p1_end
    let error = abs(plate_error)
    if error > shortfall
      let shortfall = error
    end
  end

  let position = cycle - 5*floor(cycle/5)
  if fires_10ua[position] > 0.5
    let fire_step_10ua = fire_step_10ua + out_after_10ua - out_before_10ua
    let fire_cycles_10ua = fire_cycles_10ua + 1

    * kick from fire on to the end of p2
    let p2_start = begin + 106.5n
    let p2_end = begin + 192.5n
    meas tran sum_start find v(in_10ua) at=$&p2_start
    meas tran sum_high max v(in_10ua) from=$&p2_start to=$&p2_end
    meas tran sum_low min v(in_10ua) from=$&p2_start to=$&p2_end
    meas tran sum_end find v(in_10ua) at=$&p2_end
    let sum_end_10ua = sum_end_10ua + sum_end
    let rise = sum_high - sum_start
    let fall = sum_start - sum_low
    compose pool values $&kick $&rise $&fall
    let kick = vecmax(pool)
  else
    let dump_step_10ua = dump_step_10ua + out_after_10ua - out_before_10ua
  end
  if cycle = 6
    let fire_step_10na = out_after_10na - out_before_10na
    let p2_end = begin + 192.5n
    meas tran sum_end_10na find v(in_10na) at=$&p2_end
  else
    let dump_step_10na = dump_step_10na + out_after_10na - out_before_10na
    let dump_cycles_10na = dump_cycles_10na + 1
  end
  let cycle = cycle + 1
end

* the packet step is printed as dump cycles less fire cycles, so it is positive
let step_10ua_mv = 1e3*(dump_step_10ua/(5 - fire_cycles_10ua) - fire_step_10ua/fire_cycles_10ua)
let step_10na_mv = 1e3*(dump_step_10na/dump_cycles_10na - fire_step_10na)
let packet_growth_pct = 100*abs(step_10ua_mv/step_10na_mv - 1)
* packet at 10 nA in pC: 10 uA brings 2 pC a cycle, which the dump cycles' own step measures against cint
let ramp_10ua_mv = 1e3*dump_step_10ua/(5 - fire_cycles_10ua)
let packet_pc = 2*step_10na_mv/ramp_10ua_mv
let sref_settle_pct = 100*shortfall
let kick_mv = 1e3*kick
let sum_p2_end_mv = 1e3*sum_end_10ua/fire_cycles_10ua
let sum_p2_end_10na_mv = 1e3*sum_end_10na
echo "step_10na_mv = $&step_10na_mv"
echo "step_10ua_mv = $&step_10ua_mv"
echo "packet_growth_pct = $&packet_growth_pct"
echo "packet_pc = $&packet_pc"
echo "sref_settle_pct = $&sref_settle_pct"
echo "kick_mv = $&kick_mv"
echo "sum_p2_end_mv = $&sum_p2_end_mv"
echo "sum_p2_end_10na_mv = $&sum_p2_end_10na_mv"
.endc

.end
