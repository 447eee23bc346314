* ------------------------------------------------------------------------------
* loupe_channel.spice
* LOUPE channel top level, blocks and kit buffers
* ------------------------------------------------------------------------------
* The calibration controller (rtl/loupe_ctrl.sv) drives cal, code0 to code6 and
* hiten, and reads comp. Every digital line passes a kit standard cell between
* the controller and the analog core.

.subckt loupe_channel vdd vss in vt1 vt2 cal code0 code1 code2 code3 code4
+ code5 code6 hiten hit comp

* ---------------------------------------------------------------- analog core
xbias  vdd vss ib_csa ib_sh1 ib_sh2 ib_trim ib_disc loupe_bias
xcsa   vdd vss in csa_out csa_out csa_ref ib_csa cal_i hold loupe_csa
xsh1   vdd vss csa_out csa_ref ib_sh1 s1p s1n loupe_shaper1
xsh2   vdd vss s1p s1n vt1 vt2 cal_i hold ib_sh2 s2p s2n loupe_shaper2
xtrim  vdd vss s2p s2n c0 c1 c2 c3 c4 c5 c6 cal_i ib_trim dp dn loupe_trim
xdisc  vdd vss dp dn cal_i ib_disc disc loupe_disc

* ---------------------------------------------------------------- controls in
xbcal  cal    vss vss vdd vdd cal_i sky130_fd_sc_hd__buf_1
xbc0   code0  vss vss vdd vdd c0    sky130_fd_sc_hd__buf_1
xbc1   code1  vss vss vdd vdd c1    sky130_fd_sc_hd__buf_1
xbc2   code2  vss vss vdd vdd c2    sky130_fd_sc_hd__buf_1
xbc3   code3  vss vss vdd vdd c3    sky130_fd_sc_hd__buf_1
xbc4   code4  vss vss vdd vdd c4    sky130_fd_sc_hd__buf_1
xbc5   code5  vss vss vdd vdd c5    sky130_fd_sc_hd__buf_1
xbc6   code6  vss vss vdd vdd c6    sky130_fd_sc_hd__buf_1
* Shaper2 inputs stay tied to the threshold lines until hits are enabled
xihold hiten  vss vss vdd vdd hold  sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- hit out
xbcomp disc   vss vss vdd vdd comp  sky130_fd_sc_hd__buf_1
xahit  disc hiten vss vss vdd vdd hit sky130_fd_sc_hd__and2_1

* ---------------------------------------------------------------- wire
cw1 csa_out 0 4f
cw2 s1p     0 4f
cw3 s1n     0 4f
cw4 s2p     0 4f
cw5 s2n     0 4f
cw6 dp      0 4f
cw7 dn      0 4f
cw8 disc    0 2f

.ends loupe_channel
