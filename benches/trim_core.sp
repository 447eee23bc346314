LOUPE trim_core: level shift of the trim core against code
* ------------------------------------------------------------------------------
* trim_core.sp
* Trim core on its own, codes 0 to 127
* ------------------------------------------------------------------------------
* Both inputs sit at the shaper2 output level behind 1 MOhm, about the output
* resistance of its diode stack, and the discriminator loads the outputs with
* cal = 1, as during the search. The bias block feeds ib of both.

.param code  = 0
.param level = 0.75

.include ../netlist/loupe_bias.spice
.include ../netlist/loupe_disc.spice

vdd    vdd   0     {vdd}

* ---------------------------------------------------------------- bias
xbias  vdd 0 ib_csa ib_sh1 ib_sh2 ib_trim ib_disc loupe_bias
* Unused bias outputs sink into diodes as in the channel
xd0    ib_csa ib_csa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1    ib_sh1 ib_sh1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2    ib_sh2 ib_sh2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- inputs
vin    ins   0     {level}
rinp   ins   inp   1meg
rinn   ins   inn   1meg
vcal   cals  0     {vdd}
rcal   cals  cal   1k
vc0    c0s   0     {vdd*(floor(code/1)  - 2*floor(code/2))}
vc1    c1s   0     {vdd*(floor(code/2)  - 2*floor(code/4))}
vc2    c2s   0     {vdd*(floor(code/4)  - 2*floor(code/8))}
vc3    c3s   0     {vdd*(floor(code/8)  - 2*floor(code/16))}
vc4    c4s   0     {vdd*(floor(code/16) - 2*floor(code/32))}
vc5    c5s   0     {vdd*(floor(code/32) - 2*floor(code/64))}
vc6    c6s   0     {vdd*(floor(code/64) - 2*floor(code/128))}
rc0    c0s   code0 1k
rc1    c1s   code1 1k
rc2    c2s   code2 1k
rc3    c3s   code3 1k
rc4    c4s   code4 1k
rc5    c5s   code5 1k
rc6    c6s   code6 1k

* ---------------------------------------------------------------- trim core and load
xtrim  vdd 0 inp inn code0 code1 code2 code3 code4 code5 code6 ib_trim dp dn loupe_trim
xdisc  vdd 0 dp dn cal ib_disc hit loupe_disc

* ---------------------------------------------------------------- run
* Levels and steps are held in shell variables with 1 V added, because such a
* variable loses a leading minus sign and a vector belongs to its own plot.
.control
set num_threads=1
set code = 0
set first = 0
set last = 0
set up = 0
set down = 0
set smallest = 2
set largest = 0
while $code lt 128
  alterparam code = $code
  reset
  op
  let shift = v(dp) - v(dn) + 1
  set now = "$&shift"
  if $code eq 0
    set first = $now
  else
    let step = $now - $last + 1
    set step_text = "$&step"
    if step gt 1
      let count = $up + 1
      set up = "$&count"
    end
    if step lt 1
      let count = $down + 1
      set down = "$&count"
    end
    if step lt $smallest
      set smallest = $step_text
    end
    if step gt $largest
      set largest = $step_text
    end
  end
  if $code eq 64
    let shift_64_mv = 1000 * (v(dp) - v(dn))
    print shift_64_mv
  end
  set last = $now
  let next = $code + 1
  set code = "$&next"
end

* The transfer runs either way, so a backward step is one against its overall sense
let rising = $last gt $first
let nonmonotonic_steps = rising * $down + (1 - rising) * $up
let range_mv = 1000 * abs($last - $first)
let smallest_step_mv = 1000 * (rising * ($smallest - 1) + (1 - rising) * (1 - $largest))
let largest_step_mv = 1000 * (rising * ($largest - 1) + (1 - rising) * (1 - $smallest))
let shift_0_mv = 1000 * ($first - 1)
let shift_127_mv = 1000 * ($last - 1)
print nonmonotonic_steps
print range_mv
print smallest_step_mv
print largest_step_mv
print shift_0_mv
print shift_127_mv
.endc
.end
