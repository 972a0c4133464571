lakelight swap block, break before make, closed paths, leakage and charge over a swap

.param vdd=1.8

* the default chgtol of 10 fC leaves the charge of a swap, tens of aC, outside the step control
.options chgtol=1e-18

* supply
Vsup supply 0 {vdd}
Rsup supply vdd 1

* swap pin: crossed while dark, swapped there and back at 10 uA, then straight and crossed with channel A overloaded
Vswap swap_src swap_level PWL(0 0 500n 0 501n {vdd} 1600n {vdd} 1601n 0 1850n 0 1851n {vdd} 2200n {vdd} 2201n 0 3200n 0 3201n {vdd})
Vlevel swap_level 0 0
Rswap swap_src swap 50

Xswap vdd 0 ina inb suma sumb swap lakelight_swap

* photodiodes: 10 uA from 1 us to 2.1 us, then the one on channel A's summing node at 15 uA and 100 uA
Ipda ina 0 PWL(0 0 1000n 0 1010n 10u 2100n 10u 2110n 0 2300n 0 2310n 15u 2700n 15u 2710n 100u 3100n 100u 3110n 0)
Cpda ina 0 1p
Rpda ina 0 1G
Ipdb inb 0 PWL(0 0 1000n 0 1010n 10u 2100n 10u 2110n 0 3400n 0 3410n 15u 3800n 15u 3810n 100u 4200n 100u 4210n 0)
Cpdb inb 0 1p
Rpdb inb 0 1G

* integrators on 1 pF, so that 1 uV at out is 1 aC
* each is also fed the current of the photodiode on its summing node, so out moves only by what the block adds or loses
* channel A's reference takes its summing node to -0.4 V and -0.6 V, as an overload does
Vrefa refa 0 DC 0 AC 1 PWL(0 0 2300n 0 2320n -0.4 2700n -0.4 2720n -0.6 3100n -0.6 3120n 0 3400n 0 3420n -0.4 3800n -0.4 3820n -0.6 4200n -0.6 4220n 0)
Eampa outa 0 refa suma_node 1e6
Cinta outa suma_node 1p
Rinta outa suma_node 1T
Ifeeda 0 suma_node PWL(0 0 1000n 0 1010n 10u 2100n 10u 2110n 0 2300n 0 2310n 15u 2700n 15u 2710n 100u 3100n 100u 3110n 0
+ 3400n 0 3410n 15u 3800n 15u 3810n 100u 4200n 100u 4210n 0)
Vsensea suma_node suma 0

Vrefb refb 0 0
Eampb outb 0 refb sumb_node 1e6
Cintb outb sumb_node 1p
Rintb outb sumb_node 1T
Ifeedb 0 sumb_node PWL(0 0 1000n 0 1010n 10u 2100n 10u 2110n 0)
Vsenseb sumb_node sumb 0

.save v(supply) v(xswap.straight_gate) v(xswap.crossed_gate) v(xswap.straight_clamp) v(xswap.crossed_clamp)
.save v(outa) v(outb) v(ina) v(inb) v(suma) v(sumb) i(Vsensea)

.control
set num_threads=1
tran 0.01n 4300n 0 0.5n

let full = v(supply)[0]
let half = full/2
set full_level = "$&full"
let current = 10u

* every time at vdd/2 and the least over the five edges
* break: from the open pair's gates falling to the other pair's gates rising
* clamp lead: from the open pair's clamps rising to the other pair's gates rising
* clamp order: within a pair, from its gates falling to its clamps rising, and from its clamps falling to its gates rising
compose edges values 500e-9 1600e-9 1850e-9 2200e-9 3200e-9
compose rising values 1 0 1 0 1
let gap = 1
let lead = 1
let order = 1
let k = 0
while k < 5
  let start = edges[k]
  if rising[k] > 0.5
    meas tran gate_off when v(xswap.straight_gate)=$&half fall=1 from=$&start
    meas tran clamp_on when v(xswap.straight_clamp)=$&half rise=1 from=$&start
    meas tran clamp_off when v(xswap.crossed_clamp)=$&half fall=1 from=$&start
    meas tran gate_on when v(xswap.crossed_gate)=$&half rise=1 from=$&start
  else
    meas tran gate_off when v(xswap.crossed_gate)=$&half fall=1 from=$&start
    meas tran clamp_on when v(xswap.crossed_clamp)=$&half rise=1 from=$&start
    meas tran clamp_off when v(xswap.straight_clamp)=$&half fall=1 from=$&start
    meas tran gate_on when v(xswap.straight_gate)=$&half rise=1 from=$&start
  end
  let span = gate_on - gate_off
  let ahead = gate_on - clamp_on
  let first = clamp_on - gate_off
  let second = gate_on - clamp_off
  compose pool values $&gap $&span
  let gap = vecmin(pool)
  compose pool values $&lead $&ahead
  let lead = vecmin(pool)
  compose pool values $&order $&first $&second
  let order = vecmin(pool)
  let k = k + 1
end

* charge drawn from the integrators over a window: dark and straight, dark and crossed,
* then channel A overloaded at -0.4 V with 15 uA and -0.6 V with 100 uA, straight, then crossed
compose starts values 200e-9 700e-9 2500e-9 2900e-9 3600e-9 4000e-9
compose stops values 500e-9 1000e-9 2700e-9 3100e-9 3800e-9 4200e-9
let leak = 0
let k = 0
while k < 2
  let start = starts[k]
  let stop = stops[k]
  foreach out outa outb
    meas tran before find v($out) at=$&start
    meas tran after find v($out) at=$&stop
    let drift = abs(1p*(after - before)/(stop - start))
    compose pool values $&leak $&drift
    let leak = vecmax(pool)
  end
  let k = k + 1
end
let steal = 0
while k < 6
  let start = starts[k]
  let stop = stops[k]
  meas tran before find v(outb) at=$&start
  meas tran after find v(outb) at=$&stop
  let drift = abs(1p*(after - before)/(stop - start))
  compose pool values $&steal $&drift
  let steal = vecmax(pool)
  let k = k + 1
end

* closed paths at 10 uA, crossed, then straight
meas tran ina_crossed avg v(ina) from=1450n to=1590n
meas tran inb_crossed avg v(inb) from=1450n to=1590n
meas tran suma_crossed avg v(suma) from=1450n to=1590n
meas tran sumb_crossed avg v(sumb) from=1450n to=1590n
meas tran ina_straight avg v(ina) from=1700n to=1840n
meas tran inb_straight avg v(inb) from=1700n to=1840n
meas tran suma_straight avg v(suma) from=1700n to=1840n
meas tran sumb_straight avg v(sumb) from=1700n to=1840n
compose pool values abs(ina_crossed - sumb_crossed) abs(inb_crossed - suma_crossed) abs(ina_straight - suma_straight) abs(inb_straight - sumb_straight)
let ron = vecmax(pool)/current

* charge at 10 uA against the same window without a swap
* lost: over a swap and the swap back, on both integrators, per photodiode and swap
* shift: over one swap, on one integrator, including the charge that a difference between a photodiode's
* two paths moves from one summing node to the other and the swap back returns
let lost = 0
let shift = 0
foreach out outa outb
  meas tran level0 find v($out) at=1100n
  meas tran level1 find v($out) at=1550n
  meas tran level2 find v($out) at=1700n
  meas tran level3 find v($out) at=1800n
  meas tran level4 find v($out) at=1950n
  meas tran level5 find v($out) at=2000n
  let reference = (level1 - level0)/450n
  let round = 1p*(reference*450n - (level5 - level1))
  let forth = 1p*(reference*150n - (level2 - level1))
  let back = 1p*(reference*150n - (level4 - level3))
  let lost = lost + round/4
  compose pool values $&shift abs(forth) abs(back)
  let shift = vecmax(pool)
end
let lost = abs(lost)

let break_ns = gap*1e9
let clamp_lead_ns = lead*1e9
let clamp_order_ns = order*1e9
let ron_ohm = ron
let steal_pa = steal*1e12
let leak_pa = leak*1e12
let floating_charge_pct = 100*lost/(200n*current)
let shift_pct = 100*shift/(200n*current)
echo "break_ns = $&break_ns"
echo "clamp_lead_ns = $&clamp_lead_ns"
echo "clamp_order_ns = $&clamp_order_ns"
echo "ron_ohm = $&ron_ohm"
echo "steal_pa = $&steal_pa"
echo "leak_pa = $&leak_pa"
echo "floating_charge_pct = $&floating_charge_pct"
echo "shift_pct = $&shift_pct"

* load on channel A's summing node at 100 kHz, straight then crossed, less the photodiode's 1 pF
ac lin 1 100k 100k
let load = 1e15*(imag(i(Vsensea))/(2*pi*100e3) - 1p)
set load_straight = "$&load"
alter vlevel dc = $full_level
ac lin 1 100k 100k
let load = 1e15*(imag(i(Vsensea))/(2*pi*100e3) - 1p)
compose pool values abs(load) abs($load_straight)
let cload_ff = vecmax(pool)
echo "cload_ff = $&cload_ff"
.endc

.end
