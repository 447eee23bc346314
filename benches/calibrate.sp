LOUPE calibrate: whole channel with its controller from power-up
* ------------------------------------------------------------------------------
* calibrate.sp
* Power-up, offset calibration, then 600 e- and 150 e- pulses
* ------------------------------------------------------------------------------
* The channel under test starts from a 1 us supply ramp, rst_n is held low for
* 20 us (the minimum reset time) and released, the controller runs through
* d_cosim and Icarus, and 600 e- at 84 us and 150 e- at 90 us follow.
*
* A reference channel (xref), the same netlist, measures at code 64 the gain
* from vt1 - vt2 (20 to 26 us, once the trim bias has settled) and the charge
* gain (32 us). The run pauses at 35 us and sets the threshold lines of the
* channel under test to 400 e-, which matter only once its calibration ends.
* From 36 us a slow reference search in the bench (4 us of settling and one
* sample a bit, so a DC answer) finds on the reference channel the code that
* nulls the offset. The search shares the controller's Icarus image, because
* ngspice runs one image a simulation and cannot restart it for an
* operating-point search after the transient. The reference stays powered to
* the end, because a falling supply made ngspice step back in time past the
* co-simulation, which Icarus refuses.

.param tclk     = 500n
.param trelease = 21.25u
.param qcal     = 2000
.param dvcal    = 10m

.include ../netlist/loupe_channel.spice
.include sensor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supplies
vdd    vdd    0     pwl 0 0 1u {vdd}
vhv    hv     0     5

* ---------------------------------------------------------------- channel under test
* Threshold lines from the periphery, 1 kOhm onto 1 pF; vt2 is moved by alter
vvt1   vt1s   0     0.8
rvt1   vt1s   vt1   1k
cvt1   vt1    0     1p
vvt2   vt2s   0     0.8
rvt2   vt2s   vt2   1k
cvt2   vt2    0     1p

xdut   vdd 0 in vt1 vt2 cal code0 code1 code2 code3 code4 code5 code6 hiten
+      hit comp loupe_channel
xsen   in hv loupe_sensor
xinj   in step loupe_inject
vstep  step   0     pwl 0 0 84u 0 84.001u 56.55m 90u 56.55m 90.001u 70.69m

* ---------------------------------------------------------------- reference channel
vrdd   rdds   0     pwl 0 0 1u {vdd}
rrdd   rdds   rdd   10
vrt1   rt1s   0     0.8
rrt1   rt1s   rt1   1k
crt1   rt1    0     1p
vrt2   rt2s   0     pwl 0 0.8 22u 0.8 22.001u {0.8-dvcal} 26u {0.8-dvcal} 26.001u 0.8
rrt2   rt2s   rt2   1k
crt2   rt2    0     1p
vrcal  rcals  0     pwl 0 0 1u {vdd} 20u {vdd} 20.001u 0 35u 0 35.001u {vdd}
rrcal  rcals  rcal  1k
vrhit  rhits  0     pwl 0 0 27u 0 27.001u {vdd} 35u {vdd} 35.001u 0
rrhit  rhits  rhiten 1k
vrrun  rruns  0     pwl 0 0 36u 0 36.001u {vdd}
rrrun  rruns  rrun  1k
rrc0   rcode0 rc0   1k
rrc1   rcode1 rc1   1k
rrc2   rcode2 rc2   1k
rrc3   rcode3 rc3   1k
rrc4   rcode4 rc4   1k
rrc5   rcode5 rc5   1k
rrc6   rcode6 rc6   1k

xref   rdd 0 rin rt1 rt2 rcal rc0 rc1 rc2 rc3 rc4 rc5 rc6 rhiten
+      rhit rcomp loupe_channel
xrsen  rin hv loupe_sensor
xrinj  rin rstep loupe_inject
vrstep rstep  0     pwl 0 0 32u 0 32.001u {qcal*1.602177e-19/1.7e-15}

* ---------------------------------------------------------------- clock and reset
vclk   clks   0     pulse 0 {vdd} 0 1n 1n {tclk/2-1n} {tclk}
rclk   clks   clkb  1k
xbclk  clkb   0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
vrst   rsts   0     pwl 0 0 {trelease} 0 {trelease+1n} {vdd}
rrst   rsts   rstb  1k
xbrst  rstb   0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- controller
* d_cosim puts the first element of each vector on the port's MSB
abin   [rcomp rrun comp clk rst_n] [rcomp_d rrun_d hit_d clk_d rst_n_d] to_logic
actrl  [rcomp_d rrun_d hit_d rst_n_d clk_d]
+      [rdone_d rcode6_d rcode5_d rcode4_d rcode3_d rcode2_d rcode1_d rcode0_d
+       hiten_d done_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+      calibrate_cosim
about  [rdone_d rcode6_d rcode5_d rcode4_d rcode3_d rcode2_d rcode1_d rcode0_d
+       hiten_d done_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+      [rdone rcode6 rcode5 rcode4 rcode3 rcode2 rcode1 rcode0
+       hiten done_a cal code6 code5 code4 code3 code2 code1 code0]
+      to_level
xbdone done_a 0 0 vdd vdd done  sky130_fd_sc_hd__buf_2

.model to_logic  adc_bridge in_low = 0.9 in_high = 0.9 rise_delay = 50p fall_delay = 50p
.model to_level  dac_bridge out_low = 0 out_high = 1.8 out_undef = 0.9 t_rise = 200p t_fall = 200p
.model calibrate_cosim d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/calibrate_cosim.vvp"]
+                delay = 100p

* ---------------------------------------------------------------- run
.control
set num_threads = 1
option klu noopiter
set wr_vecnames
set wr_singlescale
save v(clk) v(rst_n) v(done) v(hit) v(cal) v(xref.dp) v(xref.dn)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(rdone)
+    v(rcode0) v(rcode1) v(rcode2) v(rcode3) v(rcode4) v(rcode5) v(rcode6)
stop when time > 35u
tran 5n 96u

* Reference: gain from vt1 - vt2, and charge gain
let rdiff = v(xref.dp) - v(xref.dn)
meas tran rest_zero find rdiff at = 21.9u
meas tran rest_step find rdiff at = 25.9u
meas tran pulse_base find rdiff at = 31.9u
meas tran pulse_peak max rdiff from = 32u to = 34.9u
let vt_gain = (rest_zero - rest_step) / 10m
let charge_gain = (pulse_peak - pulse_base) / 2000
let threshold_volts = 400 * charge_gain / vt_gain
let vt2_level = 0.8 - threshold_volts
print vt_gain charge_gain threshold_volts
alter vvt2 dc = $&vt2_level
echo "progress: 35 of 96 us"

* Progress marks for a long run
delete all
stop when time > 50u
resume
echo "progress: 50 of 96 us"
delete all
stop when time > 70u
resume
echo "progress: 70 of 96 us"
delete all
stop when time > 84u
resume
echo "progress: 84 of 96 us"
delete all
resume

wrdata calibrate.txt v(clk) v(rst_n) v(done) v(hit) v(cal)
+      v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(rdone)
+      v(rcode0) v(rcode1) v(rcode2) v(rcode3) v(rcode4) v(rcode5) v(rcode6)
.endc
.end
