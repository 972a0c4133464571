lakelight phase generator at 5 MHz

.param vdd=1.8

* supply
Vsup supply 0 {vdd}
Rsup supply vdd 1

* clock pin
Vclk clk_src 0 PULSE(0 {vdd} 10n 1n 1n 99n 200n)
Rclk clk_src clk 50

* decision from the controller, 3 ns after each clock fall: fire, dump, fire, fire, dump, dump, fire
Vd d 0 PWL(0 0 113.3n 0 113.7n {vdd} 313.3n {vdd} 313.7n 0 513.3n 0 513.7n {vdd} 913.3n {vdd} 913.7n 0 1313.3n 0 1313.7n {vdd})

Xdut vdd 0 clk d p1 p1b fire fireb dump lakelight_phases

* dac gates and wiring
Cp1 p1 0 100f
Cp1b p1b 0 100f
Cfire fire 0 100f
Cfireb fireb 0 100f
Cdump dump 0 100f

.save v(clk) v(d) v(p1) v(p1b) v(fire) v(fireb) v(dump) v(supply) i(Vsup)

.control
set num_threads=1
tran 0.01n 1500n

let full = v(supply)[0]
let half = full/2
let low = 0.1*full
let high = 0.9*full
compose fires values 1 0 1 1 0 0 1
let gap = 1
let width = 1
let glitch = 0
let edge = 0
let k = 0
while k < 7
  let fall = 110.5e-9 + k*200e-9
  let rise = fall + 100e-9
  let next = fall + 200e-9

  * phase 1 off, phase 2 on
  meas tran p1_off when v(p1)=$&half fall=1 from=$&fall
  meas tran p1b_off when v(p1b)=$&half rise=1 from=$&fall
  if fires[k] > 0.5
    meas tran p2_on when v(fire)=$&half rise=1 from=$&fall
    meas tran p2_off when v(fire)=$&half fall=1 from=$&rise
    meas tran fireb_off when v(fireb)=$&half fall=1 from=$&fall
    meas tran fireb_on when v(fireb)=$&half rise=1 from=$&rise
    let before = p2_on - fireb_off
    let after = fireb_on - p2_off
    compose pool values $&gap $&before $&after
    let gap = vecmin(pool)
    meas tran other max v(dump) from=$&fall to=$&next
    compose pool values $&glitch $&other
    let glitch = vecmax(pool)
  else
    meas tran p2_on when v(dump)=$&half rise=1 from=$&fall
    meas tran p2_off when v(dump)=$&half fall=1 from=$&rise
    meas tran other max v(fire) from=$&fall to=$&next
    meas tran clamp min v(fireb) from=$&fall to=$&next
    let dip = full - clamp
    compose pool values $&glitch $&other $&dip
    let glitch = vecmax(pool)
  end
  let before = p2_on - p1_off
  let after = p2_on - p1b_off
  let span = p2_off - p2_on
  compose pool values $&gap $&before $&after
  let gap = vecmin(pool)
  compose pool values $&width $&span
  let width = vecmin(pool)

  * phase 2 off, phase 1 on
  if k < 6
    meas tran p1_on when v(p1)=$&half rise=1 from=$&rise
    meas tran p1b_on when v(p1b)=$&half fall=1 from=$&rise
    meas tran p1_next when v(p1)=$&half fall=1 from=$&next
    let before = p1_on - p2_off
    let after = p1b_on - p2_off
    let span = p1_next - p1_on
    compose pool values $&gap $&before $&after
    let gap = vecmin(pool)
    compose pool values $&width $&span
    let width = vecmin(pool)
  end
  let k = k + 1
end

* edges in the first fire cycle
foreach line p1 p1b fire fireb
  meas tran up trig v($line) val=$&low rise=1 from=210n targ v($line) val=$&high rise=1 from=210n
  meas tran down trig v($line) val=$&high fall=1 from=210n targ v($line) val=$&low fall=1 from=210n
  compose pool values $&edge $&up $&down
  let edge = vecmax(pool)
end
meas tran up trig v(dump) val=$&low rise=1 from=310n targ v(dump) val=$&high rise=1 from=310n
meas tran down trig v(dump) val=$&high fall=1 from=310n targ v(dump) val=$&low fall=1 from=310n
compose pool values $&edge $&up $&down
let edge = vecmax(pool)

meas tran isup avg i(Vsup) from=210.5n to=1410.5n

let nonoverlap_ns = gap*1e9
let phase_min_ns = width*1e9
let glitch_v = glitch
let edge_ns = edge*1e9
let supply_ua = -isup*1e6
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "phase_min_ns = $&phase_min_ns"
echo "glitch_v = $&glitch_v"
echo "edge_ns = $&edge_ns"
echo "supply_ua = $&supply_ua"
.endc

.end
