* ------------------------------------------------------------------------------
* stub_channel.spice
* Channel stand-in with a known offset, trim step and gains
* ------------------------------------------------------------------------------
* The difference dp - dn is offset - step * (code - 63.5), plus half a step
* while cal = 1, minus line_gain * (vt1 - vt2) while cal = 0, plus
* charge_gain_k times the step of the input node above its slow average, plus
* tempco per degree above 27 C.

.param offset       = 10.3m
.param step         = 1m
.param half         = 0.5m
.param line_gain    = 1.7
.param charge_k     = 30
.param tempco       = 0

.subckt loupe_channel vdd vss in vt1 vt2 cal code0 code1 code2 code3 code4
+ code5 code6 hiten hit comp
bcode code  0   v = (v(code0) > 0.9) + 2*(v(code1) > 0.9) + 4*(v(code2) > 0.9)
+                 + 8*(v(code3) > 0.9) + 16*(v(code4) > 0.9) + 32*(v(code5) > 0.9)
+                 + 64*(v(code6) > 0.9)
bcal  calh  0   v = v(cal) > 0.9
bin   inb   0   v = v(in)
rlow  inb   inlow 100k
clow  inlow 0   1n
rdc   in    0   10meg
bnet  net   0   v = {offset} - {step}*(v(code) - 63.5) + {half}*v(calh)
+                 - {line_gain}*(v(vt1) - v(vt2))*(1 - v(calh)) + {charge_k}*(v(in) - v(inlow))
+                 + {tempco}*(temper - 27)
bdp   dp    0   v = 0.9 + v(net)/2
bdn   dn    0   v = 0.9 - v(net)/2
bcomp comp  0   v = 0.9*(1 + tanh(v(net)/20u))
bhit  hit   0   v = v(comp)*(v(hiten) > 0.9)
.ends loupe_channel
