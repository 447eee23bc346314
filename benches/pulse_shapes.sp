LOUPE pulse_shapes: discriminator input for four charges, for the datasheet plots
* ------------------------------------------------------------------------------
* pulse_shapes.sp
* Pulses of 150 to 4000 e- through the whole channel
* ------------------------------------------------------------------------------

.param q           = 150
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
* One transient for each charge, each from its own operating point
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach charge 150 600 2000 4000
  alterparam q = $charge
  reset
  tran 1n 7u
  let vdisc = v(xch.dp) - v(xch.dn)
  wrdata shape_{$charge}.txt vdisc
end
.endc
.end
