LOUPE trim search: gains, successive approximation and thresholds of one sample
* ------------------------------------------------------------------------------
* trim_search.sp
* Noise-free trim search on the whole channel
* ------------------------------------------------------------------------------
* loupe.trim fills in the fields marked with @ (paths and numbers only) and runs
* the deck.
* The search keeps a bit when the channel fires at cal = 1, as the controller
* does with its majority vote. Trip points are found by bisection on
* operating points, because a DC sweep through the discriminator needs gmin
* stepping at every point.
* Every step sets its sources with alter and the circuit is never reset,
* because a reset reloads the kit's models. The parameters below give the
* starting state only. The elements must stay as they are and in this order,
* because a seed draws the same mismatch only for the same instance list.
* Inside the control section a vector belongs to the plot that was current
* when it was made, so every value that outlives an analysis is kept in the
* const plot, which all plots can read.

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
vstep  step  0     pwl 0 0 1u 0 1.001u {q*@VOLTS_PER_E@}

.control
set num_threads=1

* ---------------------------------------------------------------- set-up
* noopiter sends every operating point straight to gmin stepping from zero, as
* after a reset, and skips the plain Newton attempt, which fails at almost
* every point of this circuit.
option klu noopiter
save comp xch.dp xch.dn

* The charge step arrives 20 ns after the start instead of 1 us. The channel
* rests at its operating point until then, and the quiet microsecond took
* 40 % of each transient.
setplot const
let rest_zero       = 0
let line_gain       = 0
let charge_gain     = 0
let threshold_volts = 0
let code            = 0
let low             = 0
let high            = 0
let middle          = 0
let pass            = 0
let pulse           = vector(6) * 0
let pulse[2]        = 20n
let pulse[4]        = 21n

* ---------------------------------------------------------------- gains
* Nominal gains at code 64 with hits enabled: from vt1 - vt2 at the
* discriminator input, and the charge gain from a 2000 e- pulse.
alter vcal dc = 0
op
let rest_zero = v(xch.dp) - v(xch.dn)
print rest_zero
let const.rest_zero = rest_zero

alter vvt2 dc = @LINE@ - @VT_STEP@
op
let rest_step = v(xch.dp) - v(xch.dn)
print rest_step
let const.line_gain = (const.rest_zero - rest_step) / @VT_STEP@

alter vvt2 dc = @LINE@
alter vhit dc = @VDD@
let const.pulse[5] = 2000 * @VOLTS_PER_E@
alter vstep pwl = const.pulse
tran 2n 1.52u
let vdisc = v(xch.dp) - v(xch.dn)
meas tran pulse_base find vdisc at = 10n
meas tran pulse_peak max vdisc from = 20n to = 1.52u
let const.charge_gain = (pulse_peak - pulse_base) / 2000
let line_gain = const.line_gain
let charge_gain = const.charge_gain
print line_gain charge_gain

* ---------------------------------------------------------------- threshold lines
* Every sample of a corner takes the one vt1 - vt2 that an array shares,
* so its own gain spread shows in its threshold. Only the nominal channel,
* which sets that shared difference, takes it from its own gains.
let const.threshold_volts = @LINE_DIFFERENCE@
if @OWN_LINES@ eq 1
  let const.threshold_volts = @TARGET@ * const.charge_gain / const.line_gain
end
let line_difference = const.threshold_volts
print line_difference

* ---------------------------------------------------------------- trip point
* Line difference at which the channel stops firing at code 64, cal = 0: the
* offset before trim. The residual of the trimmed channel shows in its
* threshold.
alter vhit dc = 0
let const.low = 0
let const.high = @SPAN2@
repeat @TRIP_STEPS@
  let const.middle = (const.low + const.high) / 2
  alter vvt2 dc = @LINE@ - (const.middle - @SPAN@)
  op
  if v(comp) gt @HALF@
    let const.low = const.middle
  else
    let const.high = const.middle
  end
end
let trip_untrimmed = (const.low + const.high) / 2 - @SPAN@
print trip_untrimmed
alter vvt2 dc = @LINE@

* ---------------------------------------------------------------- search
* The sources start at code 64, the first trial. A bit that fires is kept and
* one that does not is cleared, so the sources end at the trimmed code.
let const.pulse[5] = 0
alter vstep pwl = const.pulse
alter vhit dc = 0
alter vcal dc = @VDD@
foreach index 6 5 4 3 2 1 0
  alter vc$index dc = @VDD@
  op
  if v(comp) gt @HALF@
    let const.code = const.code + 2^$index
  else
    alter vc$index dc = 0
  end
end
let trim_code = const.code
print trim_code
alter vcal dc = 0

* ---------------------------------------------------------------- thresholds
* Smallest charge that fires the channel with the lines at the target, at the
* corner's temperature and, for the recalibration run, again at a second one
* with the code and the lines kept. option temp takes effect without a reset
* and is set back at the end.
alter vvt2 dc = @LINE@ - const.threshold_volts
alter vhit dc = @VDD@
set corner_temp = $temp
foreach temperature $corner_temp @SHIFTED_TEMP@
  option temp = $temperature
  let const.low = @Q_LOW@
  let const.high = @Q_HIGH@
  repeat @Q_STEPS@
    let const.middle = (const.low + const.high) / 2
    let const.pulse[5] = const.middle * @VOLTS_PER_E@
    alter vstep pwl = const.pulse
    tran 2n 1.52u
    meas tran fired max v(comp) from = 20n to = 1.52u
    if fired gt @HALF@
      let const.high = const.middle
    else
      let const.low = const.middle
    end
  end

  if const.pass eq 0
    let threshold_e = (const.low + const.high) / 2
    let bracket_low = const.low
    let bracket_high = const.high
    print threshold_e bracket_low bracket_high
  else
    let threshold_shifted_e = (const.low + const.high) / 2
    let shifted_low = const.low
    let shifted_high = const.high
    print threshold_shifted_e shifted_low shifted_high
  end
  let const.pass = const.pass + 1
end
option temp = $corner_temp
.endc
.end
