lakelight noise at SUM, integrator closed, packet connected

.param vdd=1.8

vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 1.0
rreference reference vref 10
creference vref 0 100n

* P2 of a fire cycle: plate A on SUM
vp1 p1 0 0
vp1b p1b 0 {vdd}
vfire fire 0 {vdd}
vfireb fireb 0 0
vdump dump 0 0

xbias vdd 0 vbp lakelight_bias
xcore vdd 0 vbp vref in out p1 p1b fire fireb dump lakelight_core
ipd in 0 dc 0 ac 1
cpd in 0 1p
rpd in 0 1g
ccomparator out 0 20f

* dc closed through the inductor, which is open from 1 kHz up
lservo out servo 1g
vservo servo in 1.0

* kT/C of Cref at the corner's temperature, as the noise of a 10 kOhm switch on 2.5 pF
rswitch sample 0 10k
csample sample 0 2.5p
isample sample 0 dc 0 ac 1

.control
set num_threads=1
noise v(sample) isample dec 20 1k 10g
let sample_v2 = onoise_total^2
set sample_v2 = "$&sample_v2"
noise v(in) ipd dec 20 1k 1g
let sum_noise_uv = onoise_total*1e6
echo "sum_noise_uv = $&sum_noise_uv"
let ktc_uv = sqrt($sample_v2)*1e6
echo "ktc_uv = $&ktc_uv"
* each packet carries Cref (VREF - SUM) sampled when S_fire opens, and kT/C of Cref at both switch openings
let packet_noise_ppm = sqrt(onoise_total^2 + 2*$sample_v2)/1.0*1e6
echo "packet_noise_ppm = $&packet_noise_ppm"
* 10 uA is 0.8 of full scale, so a 65,536-cycle window holds about 52,400 packets
let window_noise_counts = sqrt(0.8*65536)*packet_noise_ppm*1e-6
echo "window_noise_counts = $&window_noise_counts"
.endc

.end
