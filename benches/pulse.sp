LOUPE pulse: peaking time and charge gain at the discriminator input
* ------------------------------------------------------------------------------
* pulse.sp
* 2000 e- pulse through the whole channel
* ------------------------------------------------------------------------------

.param q           = 2000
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
xinj  in step loupe_inject
vstep step 0 pwl 0 0 5u 0 5.001u {q*1.602177e-19/1.7e-15}

* ---------------------------------------------------------------- run
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n 7u
let vdisc = v(xch.dp) - v(xch.dn)
wrdata pulse.txt vdisc
.endc
.end
