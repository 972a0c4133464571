lakelight model parameters: comparator offset

.param vdd=1.8

vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 1.0
rreference reference vref 10
creference vref 0 100n
vclock clock_source 0 pulse(0 {vdd} 99.5n 1n 1n 99n 200n)
rclock clock_source clk 50

* OUT steps 0.25 mV a cycle from 4 mV below VREF, 1 ns after each falling edge
vout out_source 0 pwl(0 0.994 {ramp})
rout out_source out 1k
cout out 0 3.5p

xcomparator vdd 0 out vref clk q lakelight_comparator
xload load_out q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire q 0 20f

.control
set num_threads=1
save v(clk) v(q) v(out) v(vref)
tran 0.05n {stop}
wrdata comparator.data v(clk) v(q) v(out) v(vref)
.endc

.end
