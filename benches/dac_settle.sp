lakelight packet dac settling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/lakelight_dac.spice

.param vdd=1.8

* supplies and reference
Vsup supply 0 {vdd}
Rsup supply vdd 1
Vref vref_source 0 1.0
Rref vref_source vref 10
Cref vref 0 100n

* integrator stand-in: cint, with 100 Ohm for the closed loop (1 / (cint x wt) at 40 MHz)
Csum sum hold 40p
Rsum sum hold 100
Vhold hold 0 0

* phase lines, each from a 50 Ohm source through a kit inverter
* P1 from 7 to 93 ns and P2 from 107 to 193 ns, fire and dump cycles alternate
Vp1 p1_source 0 PULSE({vdd} 0 6.5n 1n 1n 85n 200n)
Vp1b p1b_source 0 PULSE(0 {vdd} 6.5n 1n 1n 85n 200n)
Vfire fire_source 0 PULSE({vdd} 0 106.5n 1n 1n 85n 400n)
Vfireb fireb_source 0 PULSE(0 {vdd} 106.5n 1n 1n 85n 400n)
Vdump dump_source 0 PULSE({vdd} 0 306.5n 1n 1n 85n 400n)
Rp1 p1_source p1_in 50
Rp1b p1b_source p1b_in 50
Rfire fire_source fire_in 50
Rfireb fireb_source fireb_in 50
Rdump dump_source dump_in 50
Xp1 p1_in 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_2
Xp1b p1b_in 0 0 vdd vdd p1b sky130_fd_sc_hd__inv_2
Xfire fire_in 0 0 vdd vdd fire sky130_fd_sc_hd__inv_2
Xfireb fireb_in 0 0 vdd vdd fireb sky130_fd_sc_hd__inv_2
Xdump dump_in 0 0 vdd vdd dump sky130_fd_sc_hd__inv_2

* phase wiring estimate
Cp1 p1 0 20f
Cp1b p1b 0 20f
Cfire fire 0 20f
Cfireb fireb 0 20f
Cdump dump 0 20f

Xdac vdd 0 vref sum p1 p1b fire fireb dump lakelight_dac

* ac probe of plate_a, zero in the transient
Iprobe 0 xdac.plate_a DC 0 AC 1

.save v(vref) v(xdac.plate_a) i(Vhold)

.control
set num_threads=1
tran 0.02n 1.6u

let shortfall = (v(vref) - v(xdac.plate_a))/v(vref)
let worst = 0
let cycle = 1
while cycle < 8
  let sample = cycle*200n + 92.5n
  meas tran error find shortfall at=$&sample
  if abs(error) > worst
    let worst = abs(error)
  end
  let cycle = cycle + 1
end
meas tran packet integ i(Vhold) from=800n to=1000n
let settle_error_pct = worst*100
let packet_pc = packet*1e12
echo "settle_error_pct = $&settle_error_pct"
echo "packet_pc = $&packet_pc"

ac lin 1 1meg 1meg
let plate_a_ff = 1e15/(2*pi*1e6*mag(v(xdac.plate_a))) - 1e15*(@c.xdac.xc1.c1[capacitance] + @c.xdac.xc2.c1[capacitance])
echo "plate_a_ff = $&plate_a_ff"
.endc

.end
