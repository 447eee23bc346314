LOUPE trim_transfer: trim core output against code, for the datasheet plots
* ------------------------------------------------------------------------------
* trim_transfer.sp
* Trim core level shift over all codes, discriminator as load
* ------------------------------------------------------------------------------
* Both follower inputs sit at the shaper2 output level, so the differential
* output is the core's own level shift, taken at cal = 0 as in the trim_core
* bench.

.param code  = 64
.param calon = 0
.param level = 0.75

.include ../netlist/loupe_bias.spice
.include ../netlist/loupe_disc.spice

vdd    vdd   0     {vdd}
vin    ins   0     {level}
rinp   ins   inp   10k
rinn   ins   inn   10k
vcal   cals  0     {calon*vdd}
rcal   cals  cal   1k
vc0    c0s   0     {vdd*(floor(code/1) - 2*floor(code/2))}
vc1    c1s   0     {vdd*(floor(code/2) - 2*floor(code/4))}
vc2    c2s   0     {vdd*(floor(code/4) - 2*floor(code/8))}
vc3    c3s   0     {vdd*(floor(code/8) - 2*floor(code/16))}
vc4    c4s   0     {vdd*(floor(code/16) - 2*floor(code/32))}
vc5    c5s   0     {vdd*(floor(code/32) - 2*floor(code/64))}
vc6    c6s   0     {vdd*(floor(code/64) - 2*floor(code/128))}
rc0    c0s   c0    1k
rc1    c1s   c1    1k
rc2    c2s   c2    1k
rc3    c3s   c3    1k
rc4    c4s   c4    1k
rc5    c5s   c5    1k
rc6    c6s   c6    1k

* ---------------------------------------------------------------- blocks
xbias  vdd 0 ib_csa ib_sh1 ib_sh2 ib_trim ib_disc loupe_bias
xtrim  vdd 0 inp inn c0 c1 c2 c3 c4 c5 c6 cal ib_trim dp dn loupe_trim
xdisc  vdd 0 dp dn cal ib_disc hit loupe_disc
xd1    ib_csa  ib_csa  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2    ib_sh1  ib_sh1  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3    ib_sh2  ib_sh2  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw1    dp    0     4f
cw2    dn    0     4f

* ---------------------------------------------------------------- run
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
setplot const
let levels = vector(128)
let code_now = 0
while code_now lt 128
  alterparam code = $&code_now
  reset
  op
  let const.levels[const.code_now] = v(dp) - v(dn)
  setplot const
  let code_now = code_now + 1
end
let trim_high_mv = 1e3 * levels[0]
let trim_low_mv = 1e3 * levels[127]
print trim_low_mv trim_high_mv

* Code as the scale of its own plot, so that wrdata writes code and level
setplot new
let code = vector(128)
let level = const.levels
setscale code
wrdata trim_transfer.txt level
.endc
.end
