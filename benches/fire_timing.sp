lakelight decision timing: CLK fall to D against the first move of FIREB or DUMP
.include decision_path.spice
.param vdd=1.8

vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1
vreference reference_source 0 1.0
rreference reference_source vref 10
creference vref 0 100n
vclock clock_source 0 pulse(0 {vdd} 99.5n 1n 1n 99n 200n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 499n 0 500n {vdd})
rreset reset_source rst_n 50

* OUT stand-in: 20 mV above and below VREF on alternate cycles, so D toggles at every CLK fall
vout out_source 0 pulse(0.98 1.02 49.5n 1n 1n 199n 400n)
rout out_source out 1k
cout out 0 3.5p

xcomparator vdd 0 out vref clk dec lakelight_comparator
xcontroller vdd 0 clk rst_n dec d decision_path
xphases vdd 0 clk d p1 p1b fire fireb dump lakelight_phases

* switch gates and wiring of the core
cp1 p1 0 60f
cp1b p1b 0 60f
cfire fire 0 60f
cfireb fireb 0 60f
cdump dump 0 60f

.tran 0.05n 2.5u

.control
set num_threads=1
run
meas tran supply_level find v(vdd) at=2n
let half = supply_level / 2
let worst_delay = 0
let worst_margin = 1
let worst_glitch = 0
let fall = 3
while fall < 11
  meas tran clock_fall when v(clk)=$&half fall=$&fall
  let start = clock_fall
  let stop = clock_fall + 90n
  meas tran d_settle when v(d)=$&half cross=1 td=$&start
  meas tran clamp_release when v(fireb)=$&half fall=1 td=$&start
  meas tran dump_open when v(dump)=$&half rise=1 td=$&start
  meas tran fire_peak max v(fire) from=$&start to=$&stop
  meas tran dump_peak max v(dump) from=$&start to=$&stop
  let opened = clamp_release
  if dump_open < clamp_release
    let opened = dump_open
  end
  let delay = d_settle - clock_fall
  let margin = opened - d_settle
  let glitch = fire_peak
  if dump_peak < fire_peak
    let glitch = dump_peak
  end
  if delay > worst_delay
    let worst_delay = delay
  end
  if margin < worst_margin
    let worst_margin = margin
  end
  if glitch > worst_glitch
    let worst_glitch = glitch
  end
  let fall = fall + 1
end
let t_fire_ns = worst_delay * 1e9
let p2_margin_ns = worst_margin * 1e9
let glitch_v = worst_glitch
print t_fire_ns p2_margin_ns glitch_v
.endc
.end
