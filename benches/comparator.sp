lakelight comparator at 5 MHz

.param vdd=1.8

* supplies and reference
Vsup supply 0 {vdd}
Rsup supply vdd 1
Vref vref_src 0 1.0
Rref vref_src vref 10
Cref vref 0 100n

* integrator output stand-in, 3.5 pF behind the ota's output resistance
Vout out_src 0 PWL(0 0.9950 110n 0.9950 111n 1.0010 310n 1.0010 311n 0.9990 510n 0.9990 511n 1.0002 710n 1.0002 711n 0.9998 910n 0.9998 911n 1.0010 1110n 1.0010 1111n 0.9990 1310n 0.9990 1311n 1.0002 1510n 1.0002 1511n 0.9998)
Rout out_src out 1k
Cout out 0 3.5p

* clock pin
Vclk clk_src 0 PULSE(0 {vdd} 10n 1n 1n 99n 200n)
Rclk clk_src clk 50

Xdut vdd 0 out vref clk q lakelight_comparator

* D pin of sky130_fd_sc_hd__dfrtn_1 and its wiring, fed apart to keep its current out of supply_ua
Vload load_supply 0 {vdd}
XMLP load_out q load_supply load_supply sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN load_out q 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire q 0 20f

.save v(clk) v(q) v(out) v(supply) i(Vsup)

.control
set num_threads=1
tran 0.01n 1810n

let half = v(supply)[0]/2
compose expect values 1 0 1 0 1 0 1 0
let errors = 0
let delay = 0
let kick = 0
let k = 1
while k < 9
  let start = 10.5e-9 + k*200e-9
  let sample = start + 100e-9
  let before = start - 2e-9
  let after = start + 20e-9
  let tq = 1
  meas tran tq when v(q)=$&half cross=1 from=$&start
  meas tran qs find v(q) at=$&sample
  meas tran outmax max v(out) from=$&before to=$&after
  meas tran outmin min v(out) from=$&before to=$&after
  if tq - start > delay
    let delay = tq - start
  end
  if (qs gt half) ne expect[k-1]
    let errors = errors + 1
  end
  if outmax - outmin > kick
    let kick = outmax - outmin
  end
  let k = k + 1
end
meas tran isup avg i(Vsup) from=210.5n to=1810.5n

let delay_ns = delay*1e9
let kickback_mv = kick*1e3
let supply_ua = -isup*1e6
echo "delay_ns = $&delay_ns"
echo "errors = $&errors"
echo "kickback_mv = $&kickback_mv"
echo "supply_ua = $&supply_ua"
.endc

.end
