LOUPE power: static power of the channel
* ------------------------------------------------------------------------------
* power.sp
* Idle supply current after start-up
* ------------------------------------------------------------------------------
* The supply current is averaged from 40 to 50 us of a transient rather than
* read from the operating point, where a latch could rest in a wrong state.

.param vth1        = 0.8
.param vth2        = 0.8
.param code        = 64
.param cal_level   = 0
.param hiten_level = 1

.include ../netlist/loupe_channel.spice
.include sensor.spice
.include channel_inputs.spice

* ---------------------------------------------------------------- channel
xch   vdd 0 in vt1 vt2 cal code0 code1 code2 code3 code4 code5 code6 hiten
+     hit comp loupe_channel
xsen  in hv loupe_sensor
xinj  in 0 loupe_inject

* ---------------------------------------------------------------- run
.control
tran 20n 50u
meas tran supply_current avg i(vdd) from = 40u to = 50u
meas tran supply_level avg v(vdd) from = 40u to = 50u
let static_uw = -supply_current * supply_level * 1e6
print static_uw
.endc
.end
