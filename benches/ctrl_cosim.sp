LOUPE calibration controller in d_cosim with a kit-cell stand-in hit
* ============================================================================
* ctrl_cosim.sp            Controller co-simulation against a fixed code
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd      = 1.8
.param tclk     = 500n
.param trelease = 3.25u

* ============================================================================
* Supply, clock and reset
* ============================================================================

Vdd      vdd      0        {vdd}

Vclk     clk_src  0        PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
Rclk     clk_src  clk_in   1k
Xclkbuf  clk_in   0 0 vdd vdd  clk    sky130_fd_sc_hd__buf_2

* released half a period away from a rising edge
Vrst     rst_src  0        PWL(0 0 {trelease} 0 {trelease+1n} {vdd})
Rrst     rst_src  rst_in   1k
Xrstbuf  rst_in   0 0 vdd vdd  rst_n  sky130_fd_sc_hd__buf_2

* ============================================================================
* Controller through d_cosim
* ============================================================================

* d_cosim puts the first vector element on the port MSB
Abridge_in  [hit clk rst_n] [hit_d clk_d rst_n_d]  to_logic
Actrl       [hit_d rst_n_d clk_d]
+           [hiten_d done_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+           loupe_ctrl
Abridge_out [hiten_d done_d cal_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+           [hiten_a done_a cal_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a]
+           to_level

.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model to_level   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.model loupe_ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/loupe_ctrl_cosim.vvp"]
+                 delay=100p

* ============================================================================
* Output buffers
* ============================================================================

Xbhiten  hiten_a  0 0 vdd vdd  hiten  sky130_fd_sc_hd__buf_2
Xbdone   done_a   0 0 vdd vdd  done   sky130_fd_sc_hd__buf_2
Xbcal    cal_a    0 0 vdd vdd  cal    sky130_fd_sc_hd__buf_2
Xbcode6  code6_a  0 0 vdd vdd  code6  sky130_fd_sc_hd__buf_2
Xbcode5  code5_a  0 0 vdd vdd  code5  sky130_fd_sc_hd__buf_2
Xbcode4  code4_a  0 0 vdd vdd  code4  sky130_fd_sc_hd__buf_2
Xbcode3  code3_a  0 0 vdd vdd  code3  sky130_fd_sc_hd__buf_2
Xbcode2  code2_a  0 0 vdd vdd  code2  sky130_fd_sc_hd__buf_2
Xbcode1  code1_a  0 0 vdd vdd  code1  sky130_fd_sc_hd__buf_2
Xbcode0  code0_a  0 0 vdd vdd  code0  sky130_fd_sc_hd__buf_2

* ============================================================================
* Stand-in hit (code below 84)
* ============================================================================

* hit = !code6 | !code5 & (!code4 | !code3 & !code2), so the search ends at 83
Xlow     code3 code2      0 0 vdd vdd  low_clear   sky130_fd_sc_hd__nor2_1
Xbelow20 low_clear code4  0 0 vdd vdd  below_20    sky130_fd_sc_hd__nand2b_1
Xmid     code5 below_20   0 0 vdd vdd  below_84    sky130_fd_sc_hd__nor2b_1
Xmidinv  below_84         0 0 vdd vdd  above_84_n  sky130_fd_sc_hd__inv_1

* NAND2 sized as the kit cell
XMn1     hit_raw code6      node_n  0    sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
+        ad=0.19 as=0.19 pd=1.88 ps=1.88
XMn2     node_n  above_84_n 0       0    sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
+        ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp1     hit_raw code6      vdd     vdd  sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2     hit_raw above_84_n vdd     vdd  sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58

Xhitbuf  hit_raw          0 0 vdd vdd  hit         sky130_fd_sc_hd__buf_2

* ============================================================================
* Run and measurements
* ============================================================================

.control
set num_threads=1

* The d_cosim image path is relative to the project root, and the model
* opens it at the start of the first analysis, so the run moves there first.
cd $ROOT

save v(clk) v(rst_n) v(cal) v(done) v(hiten)
+    v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n 70u

* Sequence timing
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done    when v(done)=0.9  rise=1
meas tran t_cal_off when v(cal)=0.9   fall=1
meas tran t_clk     trig v(clk) val=0.9 rise=2 targ v(clk) val=0.9 rise=3

* Levels four cycles after release and half a cycle before the end
meas tran cal_start  find v(cal)   at=5.25u
meas tran code_start find v(code6) at=5.25u
meas tran end_cal    find v(cal)   at=69.5u
meas tran end_done   find v(done)  at=69.5u
meas tran end_hiten  find v(hiten) at=69.5u
meas tran end_code6  find v(code6) at=69.5u
meas tran end_code5  find v(code5) at=69.5u
meas tran end_code4  find v(code4) at=69.5u
meas tran end_code3  find v(code3) at=69.5u
meas tran end_code2  find v(code2) at=69.5u
meas tran end_code1  find v(code1) at=69.5u
meas tran end_code0  find v(code0) at=69.5u

* Results
let final_code = 64*(end_code6 gt 0.9) + 32*(end_code5 gt 0.9) + 16*(end_code4 gt 0.9)
+              + 8*(end_code3 gt 0.9) + 4*(end_code2 gt 0.9) + 2*(end_code1 gt 0.9)
+              + (end_code0 gt 0.9)
let cal_cycles     = floor((t_done - t_release) / t_clk) + 1
let recover_cycles = floor((t_done - t_cal_off) / t_clk + 0.5)

* Checks
let errors = (final_code ne 83) + (cal_cycles ne 121) + (recover_cycles ne 20)
let errors = errors + (cal_start lt 1.6) + (code_start lt 1.6)
let errors = errors + (end_cal gt 0.2) + (end_done lt 1.6) + (end_hiten lt 1.6)

print cal_cycles
print final_code
print recover_cycles
print errors
.endc

.end
