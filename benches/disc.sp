LOUPE disc: offset, hysteresis, speed and current of the discriminator
* ------------------------------------------------------------------------------
* disc.sp
* Discriminator behind the trim core at code 64
* ------------------------------------------------------------------------------
* The differential input is applied at the trim core's inputs, which sit at the
* shaper2 output level, and every figure is read at the discriminator's own
* inputs (dp, dn). Trip points come from ramps of 0.0625 mV/us, up and then down.
* The pulse run is the 600 e- pulse against a 400 e- threshold at a charge gain
* of 44 uV/e-, both at the trim core's inputs: 17.6 mV below the trip point
* found at cal = 1 at rest, then a CR-RC2 pulse of 26.4 mV peaking 250 ns
* after its start.

.param mode  = 0
.param calon = 0
.param level = 0.75
.param span  = 20m
.param ramp  = 640u
.param rest  = -17.6m
.param peak  = 26.4m
.param tau   = 125n
.param start = 20u

vdd    vdd   0     {vdd}
vddd   vddd  0     {vdd}
vcal   cals  0     {calon*vdd}
rcal   cals  cal   1k

* ---------------------------------------------------------------- stimulus
* mode 0: held at -span, 1: ramp up and down, 2: pulse from rest
bvd    vd    0     v = {mode} == 1 ? (time < {ramp} ? -{span} + 2*{span}*time/{ramp} : {span} - 2*{span}*(time - {ramp})/{ramp})
+                    : ({mode} == 2 ? {rest} + (time > {start} ? {peak}*pow((time - {start})/{tau}, 2)*exp(2 - (time - {start})/{tau})/4 : 0)
+                    : -{span})
bp     inps  0     v = {level} + v(vd)/2
bn     inns  0     v = {level} - v(vd)/2
rinp   inps  inp   10k
rinn   inns  inn   10k

* ---------------------------------------------------------------- blocks
xbias  vdd 0 ib_csa ib_sh1 ib_sh2 ib_trim ib_disc loupe_bias
xtrim  vdd 0 inp inn 0 0 0 0 0 0 vdd cal ib_trim dp dn loupe_trim
xdisc  vddd 0 dp dn cal ib_disc hit loupe_disc
xd1    ib_csa  ib_csa  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2    ib_sh1  ib_sh1  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3    ib_sh2  ib_sh2  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload  hit   0 0 vdd vdd hitbuf sky130_fd_sc_hd__buf_1
cw1    dp    0     4f
cw2    dn    0     4f
cw3    hit   0     2f

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- run
.control
set num_threads=1
save v(dp) v(dn) v(hit) i(vddd)

* Idle current with the input held below the trip point
op
let disc_current_ua = -1e6 * i(vddd)
print disc_current_ua

* Trip points up and down at cal = 1 and at cal = 0. Half their gap at cal = 1
* is the ramp's own lag, the same in both states, so it is taken out of the
* hysteresis and the offset is the mean of the two trip points. Shell variables
* lose a leading minus sign, so the offset, referred to the trim core's
* inputs, is carried raised by 1 V. The trip
* points are mapped to the discriminator's inputs by the trim core's gain,
* taken away from the trip, because the switching kicks the inputs back.
alterparam mode = 1
alterparam calon = 1
reset
tran 50n 1280u
meas tran cal_rise_at when v(hit) = {vdd/2} rise = 1 from = 10u
meas tran cal_fall_at when v(hit) = {vdd/2} fall = 1 from = 640u
meas tran cal_rise_vd find v(vd) at = cal_rise_at
meas tran cal_fall_vd find v(vd) at = cal_fall_at
meas tran cal_low_p find v(dp) at = 20u
meas tran cal_low_n find v(dn) at = 20u
meas tran cal_low_vd find v(vd) at = 20u
meas tran cal_high_p find v(dp) at = 560u
meas tran cal_high_n find v(dn) at = 560u
meas tran cal_high_vd find v(vd) at = 560u
let cal_gain = ((cal_high_p - cal_high_n) - (cal_low_p - cal_low_n)) / (cal_high_vd - cal_low_vd)
let cal_rise = cal_low_p - cal_low_n + cal_gain * (cal_rise_vd - cal_low_vd)
let cal_fall = cal_low_p - cal_low_n + cal_gain * (cal_fall_vd - cal_low_vd)
let offset_mv = 500 * (cal_rise + cal_fall)
let lag_mv = 500 * (cal_rise - cal_fall)
print offset_mv lag_mv
set lag_text = "$&lag_mv"
let offset_raised = offset_mv / cal_gain + 1000
set offset_text = "$&offset_raised"

alterparam calon = 0
reset
tran 50n 1280u
meas tran run_rise_at when v(hit) = {vdd/2} rise = 1 from = 10u
meas tran run_fall_at when v(hit) = {vdd/2} fall = 1 from = 640u
meas tran run_rise_vd find v(vd) at = run_rise_at
meas tran run_fall_vd find v(vd) at = run_fall_at
meas tran run_low_p find v(dp) at = 20u
meas tran run_low_n find v(dn) at = 20u
meas tran run_low_vd find v(vd) at = 20u
meas tran run_high_p find v(dp) at = 560u
meas tran run_high_n find v(dn) at = 560u
meas tran run_high_vd find v(vd) at = 560u
let run_gain = ((run_high_p - run_high_n) - (run_low_p - run_low_n)) / (run_high_vd - run_low_vd)
let run_rise = run_low_p - run_low_n + run_gain * (run_rise_vd - run_low_vd)
let run_fall = run_low_p - run_low_n + run_gain * (run_fall_vd - run_low_vd)
let hysteresis_mv = 1e3 * (run_rise - run_fall) - 2 * $lag_text
print hysteresis_mv

* 600 e- pulse above a 400 e- threshold
let rest_level = $offset_text / 1000 - 1 - 17.6m
alterparam rest = $&rest_level
alterparam mode = 2
alterparam calon = 0
reset
tran 2n 22u
meas tran rest_p find v(dp) at = 19.9u
meas tran rest_n find v(dn) at = 19.9u
let rest_mv = 1e3 * (rest_p - rest_n)
meas tran hit_rise when v(hit) = {vdd/2} rise = 1 from = 20u
let pulse_delay_ns = 1e9 * (hit_rise - 20u)
print pulse_delay_ns
.endc
.end
