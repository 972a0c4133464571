lakelight model parameters: ota output swing and slew rate

.param vdd=1.8

vsupply supply 0 {vdd}
rsupply supply vdd 1
xbias vdd 0 vbp lakelight_bias

* open loop, swept through its input for the output swing
xswing vdd 0 0 swing_in swing_out vbp lakelight_ota
vswing swing_in 0 0
cswing swing_out 0 3.4p

* follower, stepped for the slew rate
xfollower vdd 0 step follower_out follower_out vbp lakelight_ota
vstep step_source 0 pwl(0 0.1 1u 0.1 1.001u 0.5)
rstep step_source step 50
cfollower follower_out 0 3.4p

.control
set num_threads=1
dc vswing -0.05 0.05 0.0005
meas dc out_high max v(swing_out)
meas dc out_low min v(swing_out)
tran 0.1n 1.6u
meas tran rise_start when v(follower_out)=0.2 rise=1 td=0.9u
meas tran rise_end when v(follower_out)=0.4 rise=1 td=0.9u
let slew_v_per_us = 0.2/(rise_end - rise_start)/1e6
echo "slew_v_per_us = $&slew_v_per_us"
.endc

.end
