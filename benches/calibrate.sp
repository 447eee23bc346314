LOUPE calibrate: whole channel with its controller from power-up
* ------------------------------------------------------------------------------
* calibrate.sp
* Power-up, offset calibration, then 600 e- and 150 e- pulses
* ------------------------------------------------------------------------------
* A second channel (xmon) measures, from 30 to 43 us, the gain from vt1 - vt2
* and the charge gain to the discriminator input. The run then pauses and sets
* the threshold lines of the channel under test to 400 e-, which matters only
* once its calibration ends near 71 us. rst_n is held low
* for 20 us after the supply is valid, the minimum reset time, and released;
* the controller runs through d_cosim and Icarus. After done, 600 e- at 90 us
* and 150 e- at 100 us are injected.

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
vstep  step   0     pwl 0 0 90u 0 90.001u 56.55m 100u 56.55m 100.001u 70.69m

* ---------------------------------------------------------------- gain monitor
* Same channel at code 64, held in reset (cal = 1) until 25 us and with hits
* enabled after 35 us. Its vt2 steps by dvcal from 30 to 34 us while its
* inputs are still held on the lines.
vmt1   mt1s   0     0.8
rmt1   mt1s   mt1   1k
cmt1   mt1    0     1p
vmt2   mt2s   0     pwl 0 0.8 30u 0.8 30.001u {0.8-dvcal} 34u {0.8-dvcal} 34.001u 0.8
rmt2   mt2s   mt2   1k
cmt2   mt2    0     1p
vmhit  mhits  0     pwl 0 0 35u 0 35.001u {vdd}
rmhit  mhits  mhiten 1k
vmcal  mcals  0     pwl 0 0 1u {vdd} 25u {vdd} 25.001u 0
rmcal  mcals  mcal  1k
rmc0   mc0    0     1k
rmc1   mc1    0     1k
rmc2   mc2    0     1k
rmc3   mc3    0     1k
rmc4   mc4    0     1k
rmc5   mc5    0     1k
rmc6   mc6    vdd   1k

xmon   vdd 0 min mt1 mt2 mcal mc0 mc1 mc2 mc3 mc4 mc5 mc6 mhiten
+      mhit mcomp loupe_channel
xmsen  min hv loupe_sensor
xminj  min mstep loupe_inject
vmstep mstep  0     pwl 0 0 40u 0 40.001u {qcal*1.602177e-19/1.7e-15}

* ---------------------------------------------------------------- clock and reset
vclk   clks   0     pulse 0 {vdd} 0 1n 1n {tclk/2-1n} {tclk}
rclk   clks   clkb  1k
xbclk  clkb   0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
vrst   rsts   0     pwl 0 0 {trelease} 0 {trelease+1n} {vdd}
rrst   rsts   rstb  1k
xbrst  rstb   0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- controller
* d_cosim puts the first element of each vector on the port's MSB
abin   [comp clk rst_n] [hit_d clk_d rst_n_d] to_logic
actrl  [hit_d rst_n_d clk_d]
+      [hiten_d done_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+      loupe_ctrl
about  [hiten_d done_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+      [hiten done_a cal code6 code5 code4 code3 code2 code1 code0]
+      to_level
xbdone done_a 0 0 vdd vdd done  sky130_fd_sc_hd__buf_2

.model to_logic  adc_bridge in_low = 0.9 in_high = 0.9 rise_delay = 50p fall_delay = 50p
.model to_level  dac_bridge out_low = 0 out_high = 1.8 out_undef = 0.9 t_rise = 200p t_fall = 200p
.model loupe_ctrl d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/loupe_ctrl_cosim.vvp"]
+                delay = 100p

* ---------------------------------------------------------------- run
.control
set wr_vecnames
set wr_singlescale
save v(clk) v(rst_n) v(done) v(hit) v(cal) v(xmon.dp) v(xmon.dn)
stop when time > 43u
tran 5n 110u

* Monitor: gain from vt1 - vt2, and charge gain
let mdiff = v(xmon.dp) - v(xmon.dn)
meas tran rest_zero find mdiff at = 29.9u
meas tran rest_step find mdiff at = 33.9u
meas tran pulse_base find mdiff at = 39.9u
meas tran pulse_peak max mdiff from = 40u to = 42.9u
let vt_gain = (rest_zero - rest_step) / 10m
let charge_gain = (pulse_peak - pulse_base) / 2000
let threshold_volts = 400 * charge_gain / vt_gain
let vt2_level = 0.8 - threshold_volts
print vt_gain charge_gain threshold_volts
alter vvt2 dc = $&vt2_level
delete all
resume

wrdata calibrate.txt v(clk) v(rst_n) v(done) v(hit) v(cal)
.endc
.end
