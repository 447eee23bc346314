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
* stepping at every point. Inside the control section a vector belongs to the
* plot that was current when it was made, so values are copied into shell
* variables before each new analysis, and a shell variable loses a leading
* minus sign, so such values are carried raised by a constant.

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

* ---------------------------------------------------------------- gains
* Nominal gains at code 64 with hits enabled: from vt1 - vt2 at the
* discriminator input, and the charge gain from a 2000 e- pulse.
alterparam calon = 0
reset
op
let rest_zero = v(xch.dp) - v(xch.dn)
print rest_zero
let rest_raised = rest_zero + 10
set rest_text = "$&rest_raised"
alterparam vtdif = @VT_STEP@
reset
op
let rest_step = v(xch.dp) - v(xch.dn)
print rest_step
let line_gain = ($rest_text - 10 - rest_step) / @VT_STEP@
let line_raised = line_gain + 10
set line_text = "$&line_raised"
alterparam vtdif = 0
alterparam hit = 1
alterparam q = 2000
reset
tran 2n 2.5u
let vdisc = v(xch.dp) - v(xch.dn)
meas tran pulse_base find vdisc at = 0.99u
meas tran pulse_peak max vdisc from = 1u to = 2.5u
let charge_gain = (pulse_peak - pulse_base) / 2000
let line_gain = $line_text - 10
print line_gain charge_gain
let threshold_volts = @TARGET@ * charge_gain / line_gain
let threshold_raised = threshold_volts + 10
set threshold_text = "$&threshold_raised"

* ---------------------------------------------------------------- search
alterparam q = 0
alterparam hit = 0
alterparam calon = 1
set code = 0
set bit = 64
while $bit ge 1
  let trial = $code + $bit
  set trial_text = "$&trial"
  alterparam code = $trial_text
  reset
  op
  if v(comp) gt @HALF@
    set code = $trial_text
  end
  let next = floor($bit / 2)
  set bit = "$&next"
end
let trim_code = $code
print trim_code

* ---------------------------------------------------------------- trip points
* Line difference at which the channel stops firing, at code 64 and at the
* trimmed code, cal = 0.
alterparam calon = 0
foreach trimmed 0 1
  if $trimmed eq 0
    alterparam code = 64
  else
    alterparam code = $code
  end
  set low = 0
  set high = @SPAN2@
  set step = 0
  while $step lt @TRIP_STEPS@
    let middle = ($low + $high) / 2
    let shifted = middle - @SPAN@
    set middle_text = "$&middle"
    alterparam vtdif = $&shifted
    reset
    op
    if v(comp) gt @HALF@
      set low = $middle_text
    else
      set high = $middle_text
    end
    let next = $step + 1
    set step = "$&next"
  end
  if $trimmed eq 0
    let trip_untrimmed = ($low + $high) / 2 - @SPAN@
    print trip_untrimmed
  else
    let trip_trimmed = ($low + $high) / 2 - @SPAN@
    print trip_trimmed
  end
end

* ---------------------------------------------------------------- threshold
* Smallest charge that fires the channel with the lines at the target
let threshold_volts = $threshold_text - 10
alterparam vtdif = $&threshold_volts
alterparam hit = 1
set low = @Q_LOW@
set high = @Q_HIGH@
set step = 0
while $step lt @Q_STEPS@
  let middle = ($low + $high) / 2
  set middle_text = "$&middle"
  alterparam q = $middle_text
  reset
  tran 2n 2.5u
  meas tran fired max v(comp) from = 1u to = 2.5u
  if fired gt @HALF@
    set high = $middle_text
  else
    set low = $middle_text
  end
  let next = $step + 1
  set step = "$&next"
end
let threshold_e = ($low + $high) / 2
let bracket_low = $low
let bracket_high = $high
print threshold_e bracket_low bracket_high

* ---------------------------------------------------------------- other temperature
* For the recalibration run the code and the lines are kept and the threshold
* is found again at another temperature, set after every reset because reset
* restores the deck's own.
if @SHIFT@ ne 0
  set low = @Q_LOW@
  set high = @Q_HIGH@
  set step = 0
  while $step lt @Q_STEPS@
    let middle = ($low + $high) / 2
    set middle_text = "$&middle"
    alterparam q = $middle_text
    reset
    option temp = @SHIFTED_TEMP@
    tran 2n 2.5u
    meas tran fired max v(comp) from = 1u to = 2.5u
    if fired gt @HALF@
      set high = $middle_text
    else
      set low = $middle_text
    end
    let next = $step + 1
    set step = "$&next"
  end
  let threshold_shifted_e = ($low + $high) / 2
  let shifted_low = $low
  let shifted_high = $high
  print threshold_shifted_e shifted_low shifted_high
end
.endc
.end
