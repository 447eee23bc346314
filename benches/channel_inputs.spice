* ------------------------------------------------------------------------------
* channel_inputs.spice
* Supplies, threshold lines and static controls
* ------------------------------------------------------------------------------
* The threshold lines come from the periphery through 1 kOhm onto 1 pF of line
* capacitance, and the static controls through 1 kOhm as from a periphery
* buffer. The including deck sets vth1, vth2, code, cal_level and hiten_level.

vdd    vdd   0     {vdd}
vhv    hv    0     5

* ---------------------------------------------------------------- threshold lines
vvt1   vt1s  0     {vth1}
rvt1   vt1s  vt1   1k
cvt1   vt1   0     1p
vvt2   vt2s  0     {vth2}
rvt2   vt2s  vt2   1k
cvt2   vt2   0     1p

* ---------------------------------------------------------------- controls
vcal   cals  0     {cal_level*vdd}
rcal   cals  cal   1k
vhiten hitens 0    {hiten_level*vdd}
rhiten hitens hiten 1k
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
