LOUPE startup: bias reference start-up after the supply ramp
* ------------------------------------------------------------------------------
* startup.sp
* Supply ramps of 1 us and 100 us into the whole channel
* ------------------------------------------------------------------------------
* Start-up time runs from the supply crossing 95 % of its final value to the
* reference gate settling within 5 % of its final level. The slower of the
* two ramps is the figure. A channel that draws less than 1 uA at the end has
* not started at all, and counts as 1 ms. The threshold lines and the controls
* ramp with the supply, as the periphery would drive them.

.param tramp = 1u

.include ../netlist/loupe_channel.spice
.include sensor.spice

* ---------------------------------------------------------------- supplies
vdd    vdd   0     pwl 0 0 1u 0 {1u+tramp} {vdd}
vhv    hv    0     5
rvtt   vdd   vt    10k
rvtb   vt    0     {10k*0.8/(vdd-0.8)}
rvt1   vt    vt1   1k
cvt1   vt1   0     1p
rvt2   vt    vt2   1k
cvt2   vt2   0     1p

* ---------------------------------------------------------------- controls
* code 64, cal 0, hits enabled
rc0    code0 0     1k
rc1    code1 0     1k
rc2    code2 0     1k
rc3    code3 0     1k
rc4    code4 0     1k
rc5    code5 0     1k
rc6    code6 vdd   1k
rcal   cal   0     1k
rhit   hiten vdd   1k

* ---------------------------------------------------------------- channel
xch   vdd 0 in vt1 vt2 cal code0 code1 code2 code3 code4 code5 code6 hiten
+     hit comp loupe_channel
xsen  in hv loupe_sensor
xinj  in 0 loupe_inject

* ---------------------------------------------------------------- run
.control
tran 10n 150u
meas tran v_final find v(vdd) at = 149u
let v_level = 0.95 * v_final
meas tran t_supply when v(vdd) = $&v_level rise = 1
meas tran ref_final find v(xch.xbias.na) at = 149u
let ref_level = 0.95 * ref_final
meas tran t_ref when v(xch.xbias.na) = $&ref_level rise = last
meas tran supply_current find i(vdd) at = 149u
meas tran line_level find v(vt) at = 149u
let channel_current = -supply_current - (v_final - line_level) / 10k
let delay = (t_ref - t_supply) * (channel_current gt 1u) + 1m * (channel_current le 1u)
set fast_ramp = "$&delay"

alterparam tramp = 100u
reset
tran 10n 150u
meas tran v_final find v(vdd) at = 149u
let v_level = 0.95 * v_final
meas tran t_supply when v(vdd) = $&v_level rise = 1
meas tran ref_final find v(xch.xbias.na) at = 149u
let ref_level = 0.95 * ref_final
meas tran t_ref when v(xch.xbias.na) = $&ref_level rise = last
meas tran supply_current find i(vdd) at = 149u
meas tran line_level find v(vt) at = 149u
let channel_current = -supply_current - (v_final - line_level) / 10k
let delay = (t_ref - t_supply) * (channel_current gt 1u) + 1m * (channel_current le 1u)
set slow_ramp = "$&delay"

* A reference that has settled before the supply is valid counts as zero
let worst = $fast_ramp * ($fast_ramp ge $slow_ramp) + $slow_ramp * ($slow_ramp gt $fast_ramp)
let startup_us = 1e6 * worst * (worst gt 0)
print startup_us
.endc
.end
