LOUPE model blocks: offset, trim transfer, gains, pulse and noise of one sample
* ------------------------------------------------------------------------------
* model_blocks.sp
* Block figures of one sample for the channel model
* ------------------------------------------------------------------------------
* loupe.model fills in the fields marked with @ (paths and numbers only) and
* runs the deck. Sources and instances are those of the trim search deck in
* the same order, so that a seed draws the same mismatch in both.

.include "@HEADER@"
.include "@NETLIST@"
.include "@CHANNEL@"
.include "@SENSOR@"
.include "@CELLS@"

.param q     = 0
.param code  = 64
.param calon = 1
.param vtdif = 0
.param hit   = 0

vdd    vdd   0     @VDD@
vhv    hv    0     5
vvt1   vt1s  0     @LINE@
rvt1   vt1s  vt1   1k
cvt1   vt1   0     1p
vvt2   vt2s  0     {@LINE@ - vtdif}
rvt2   vt2s  vt2   1k
cvt2   vt2   0     1p
vcal   cals  0     {calon*@VDD@}
rcal   cals  cal   1k
vhit   hits  0     {hit*@VDD@}
rhit   hits  hiten 1k
vc0    c0s   0     {@VDD@*(floor(code/1) - 2*floor(code/2))}
vc1    c1s   0     {@VDD@*(floor(code/2) - 2*floor(code/4))}
vc2    c2s   0     {@VDD@*(floor(code/4) - 2*floor(code/8))}
vc3    c3s   0     {@VDD@*(floor(code/8) - 2*floor(code/16))}
vc4    c4s   0     {@VDD@*(floor(code/16) - 2*floor(code/32))}
vc5    c5s   0     {@VDD@*(floor(code/32) - 2*floor(code/64))}
vc6    c6s   0     {@VDD@*(floor(code/64) - 2*floor(code/128))}
rc0    c0s   code0 1k
rc1    c1s   code1 1k
rc2    c2s   code2 1k
rc3    c3s   code3 1k
rc4    c4s   code4 1k
rc5    c5s   code5 1k
rc6    c6s   code6 1k

xch    vdd 0 in vt1 vt2 cal code0 code1 code2 code3 code4 code5 code6 hiten
+      hitout comp loupe_channel
xsen   in hv loupe_sensor
xinj   in step loupe_inject
vstep  step  0     pwl 0 0 1u 0 1.001u {q*@VOLTS_PER_E@} ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Codes, cal, hits and lines are set by alter on their sources, because a
* reset reloads the kit's models and costs seconds each time. A vector made
* after an analysis belongs to that analysis's plot, so values kept across
* analyses are made first, in the const plot.
setplot const
let level_mid = 0
let line_low  = 0
let low       = 0
let high      = @SPAN2@
let middle    = 0
let step      = 0
let trip_mid  = 0
let ramp_start = 0
let ramp_end  = 0

* ---------------------------------------------------------------- noise
* Hits enabled for the pulse noise, then cal = 1 for the noise that the
* search samples, where the shaper2 inputs sit on the line.
alter vcal dc = 0
alter vhit dc = @VDD@
noise v(xch.dp, xch.dn) vstep dec 20 1k 100meg
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum
alter vhit dc = 0
alter vcal dc = @VDD@
noise v(xch.dp, xch.dn) vstep dec 20 1k 100meg
setplot previous
wrdata noise_cal.txt onoise_spectrum

* The sparse solver serves the noise analyses, because KLU breaks .noise,
* and KLU the rest, after one reset.
option klu noopiter
reset

* ---------------------------------------------------------------- trim transfer
* Rest level at the discriminator input, cal = 0 and lines equal, at the
* codes that fit the transfer: all off, all on, each bit alone and each bit
* cleared from all on
alter vcal dc = 0
foreach code_now @CODES@
  let bits = $code_now
  let bit = 0
  while bit lt 7
    let level_bit = @VDD@ * (bits - 2 * floor(bits / 2))
    alter vc$&bit dc = $&level_bit
    let bits = floor(bits / 2)
    let bit = bit + 1
  end
  op
  let level = v(xch.dp) - v(xch.dn)
  echo "level $code_now $&level"
end

* ---------------------------------------------------------------- half unit
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = @VDD@
alter vcal dc = @VDD@
op
let level_cal = v(xch.dp) - v(xch.dn)
print level_cal

* ---------------------------------------------------------------- line gain
alter vcal dc = 0
op
let const.level_mid = v(xch.dp) - v(xch.dn)
let const.line_low = @LINE@ - @VT_STEP@
alter vvt2 dc = $&const.line_low
op
let line_gain = (const.level_mid - (v(xch.dp) - v(xch.dn))) / @VT_STEP@
print line_gain
echo "level_mid = $&const.level_mid"

* ---------------------------------------------------------------- pulse
alter vcal dc = 0
alter vhit dc = @VDD@
alter vstep pwl = [ 0 0 1u 0 1.001u @PULSE_STEP@ ]
tran 2n 2.5u
let vdisc = v(xch.dp) - v(xch.dn)
wrdata pulse.txt vdisc

* ---------------------------------------------------------------- trip at mid-code
* The line difference at which the channel stops firing is bracketed on
* operating points, as in the trim search. Within the discriminator's
* hysteresis an operating point can settle on either branch, so the rising
* trip, which the search and a pulse meet, is then taken from a slow ramp
* that approaches it from below, where the hysteresis current is off.
alter vcal dc = 0
alter vhit dc = 0
while const.step lt @TRIP_STEPS@
  let const.middle = (const.low + const.high) / 2
  let const.line_low = @LINE@ - (const.middle - @SPAN@)
  alter vvt2 dc = $&const.line_low
  op
  if v(comp) gt @HALF@
    let const.low = const.middle
  else
    let const.high = const.middle
  end
  let const.step = const.step + 1
end
let const.trip_mid = (const.low + const.high) / 2 - @SPAN@
echo "trip_mid = $&const.trip_mid"

let const.ramp_start = @LINE@ - const.trip_mid - @RAMP_HALF@
let const.ramp_end = @LINE@ - const.trip_mid + @RAMP_HALF@
alter vvt2 pwl = [ 0 $&const.ramp_start @RAMP_HOLD@ $&const.ramp_start @RAMP_END@ $&const.ramp_end ]
alter vstep pwl = [ 0 0 1 0 ]
tran @RAMP_STEP@ @RAMP_END@
meas tran rise_at when v(comp) = @HALF@ rise = 1
meas tran rise_line find v(vt2s) at = rise_at
let trip_rise = @LINE@ - rise_line
print trip_rise
.endc
.end
