LOUPE noise: ENC at the discriminator input from .noise
* ------------------------------------------------------------------------------
* noise.sp
* Output noise density and the gain that refers it to the input
* ------------------------------------------------------------------------------
* The sensor leakage diode carries its 2qI shot noise, and every transistor and
* resistor of the channel makes its own noise. The charge gain comes from a
* 2000 e- pulse in the same run, so the ENC is the integrated output noise
* over the gain. The integrated noise of every device goes to
* noise_sources.txt, from which the post step prints the ENC of each source.
* The deck keeps the default sparse solver, because KLU breaks .noise.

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
vstep step 0 pwl 0 0 5u 0 5.001u {q*1.602177e-19/1.7e-15} ac 1

* ---------------------------------------------------------------- run
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let leakage_na = -i(vhv) * 1e9
print leakage_na
noise v(xch.dp, xch.dn) vstep dec 20 1k 100meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
wrdata noise_sources.txt all
tran 1n 7u
let vdisc = v(xch.dp) - v(xch.dn)
wrdata pulse.txt vdisc
.endc
.end
