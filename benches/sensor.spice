* ------------------------------------------------------------------------------
* sensor.spice
* Sensor pixel model and charge injection
* ------------------------------------------------------------------------------
* Holes from the sensor flow into in. The leakage is a reverse-biased diode whose
* saturation current is 1 nA at every temperature (eg and xti zero), because
* ngspice gives a current source no noise and the diode gives 2qI.

.subckt loupe_sensor in hv
csen  in  0   100f
dleak in  hv  dsensor
.model dsensor d is=1n n=1 eg=0 xti=0 rs=0 cjo=0
.ends loupe_sensor

* Test injection: a voltage step of Q / 1.7 fF with a 1 ns edge, driven through
* 50 Ohm into the injection capacitor.
.subckt loupe_inject in step
rsrc  step  ts  50
cinj  ts    in  1.7f
.ends loupe_inject
