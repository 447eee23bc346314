* ------------------------------------------------------------------------------
* csa_loop.spice
* CSA loop broken at fb, shared by the three loop decks
* ------------------------------------------------------------------------------
* A 1 GH choke closes the loop for the operating point and opens it for AC,
* where a 1 F capacitor injects the test signal into the feedback side. Every
* feedback path of the CSA (Cf, the Krummenacher gate and the reset switch)
* hangs on fb. The amplifier keeps its real load (shaper1 and the wire) and
* drives a replica of the feedback network that it no longer sees: a second
* CSA with its own bias and sensor, whose fb takes the output and whose own
* output is left open. The including deck sets rst_level and track_level.

vdd    vdd  0   {vdd}
vhv    hv   0   5
vrst   rst  0   {rst_level*vdd}
vtrack track 0  {track_level*vdd}

* ---------------------------------------------------------------- blocks
xbias  vdd 0 ib_csa ib_sh1 ib_sh2 ib_trim ib_disc loupe_bias
xcsa   vdd 0 in out fb ref ib_csa rst track loupe_csa
xsh1   vdd 0 out ref ib_sh1 s1p s1n loupe_shaper1
xsen   in hv loupe_sensor
* Unused bias outputs sink into diodes as in the channel
xd2    ib_sh2  ib_sh2  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3    ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4    ib_disc ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire  out  0   4f

* ---------------------------------------------------------------- feedback replica
xbiasr vdd 0 ib_rep ibr2 ibr3 ibr4 ibr5 loupe_bias
xrep   vdd 0 inr outr out refr ib_rep rst track loupe_csa
xsenr  inr hv loupe_sensor
xdr2   ibr2 ibr2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr3   ibr3 ibr3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr4   ibr4 ibr4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr5   ibr5 ibr5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- loop break
lbreak out  fb  1g
cinj   fb   inj 1
vinj   inj  0   dc 0 ac 1

.include sensor.spice

* ---------------------------------------------------------------- run
* The loop phase is wrapped to +-180 deg, where it lies between -90 and -180
* for a stable loop, so the margin is 180 deg plus the phase at unity gain.
.control
set num_threads=1
op
ac dec 50 10k 1g
let loop = -v(out) / v(fb)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac unity_hz when loop_db = 0 fall = 1
meas ac loop_phase find loop_deg at = unity_hz
let phase_margin_deg = 180 + loop_phase
print phase_margin_deg
print unity_hz
.endc
