LOUPE disc_loop: phase margin of the discriminator's follower loop
* ------------------------------------------------------------------------------
* disc_loop.sp
* Follower loop of the discriminator opened at its gate node
* ------------------------------------------------------------------------------
* The followers on sum conduct only outside the dead band, so the loop is
* measured in the two states the discriminator rests in: 17.6 mV (400 e- at
* 44 uV/e-) below its trip point, where the PMOS follower sinks the excess,
* and as far above it, where the NMOS follower feeds the deficit. A 1 GH choke
* closes the loop for the operating point and opens it for AC, where a 1 F
* capacitor injects the test signal into the follower gates. A dummy takes the
* place of the follower gates on the gate node.

.param vdiff = -17.6m
.param level = 0.75

vdd    vdd   0     {vdd}
vp     inps  0     {level + vdiff/2}
vn     inns  0     {level - vdiff/2}
rinp   inps  inp   10k
rinn   inns  inn   10k

* ---------------------------------------------------------------- blocks
xbias  vdd 0 ib_csa ib_sh1 ib_sh2 ib_trim ib_disc loupe_bias
xtrim  vdd 0 inp inn 0 0 0 0 0 0 vdd 0 ib_trim dp dn loupe_trim
xcore  vdd 0 dp dn 0 ib_disc hit gate clamp loupe_disc_core
xd1    ib_csa  ib_csa  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2    ib_sh1  ib_sh1  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3    ib_sh2  ib_sh2  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw1    dp    0     4f
cw2    dn    0     4f
cw3    hit   0     3f
cdummy gate  0     1.5f
* An idle whole discriminator brings loupe_disc, and with it its core, into
* the deck. It has its own bias leg and touches nothing else.
xwhole vdd 0 0 0 0 ib_idle idle loupe_disc
iidle  ib_idle 0 100n

* ---------------------------------------------------------------- loop break
lbreak gate  clamp 1g
cinj   clamp inj   1
vinj   inj   0     dc 0 ac 1

* ---------------------------------------------------------------- run
* The loop phase is wrapped to +-180 deg, where it lies between -90 and -180
* for a stable loop, so the margin is 180 deg plus the phase at unity gain.
* Above the trip point the gate node can sit near vdd, where xamp leaves
* saturation and the loop gain stays below 0 dB at every frequency. That
* state has no unity crossing and counts as 180 deg, with its peak gain printed.
.control
set num_threads=1
* Each state's input difference is given as a literal, because alterparam
* keeps only the first token of an expression such as $side * 17.6m and so
* set the input 1 V from the trip point.
foreach vdiff_now -17.6m 17.6m
  alterparam vdiff = $vdiff_now
  reset
  op
  let vdiff_set = v(inps) - v(inns)
  let rest_gate = v(gate)
  let rest_sum = v(xcore.sum)
  print vdiff_set rest_gate rest_sum
  ac dec 50 1k 10g
  let loop = -v(gate) / v(clamp)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * ph(loop)
  let peak_db = vecmax(loop_db)
  print peak_db
  if peak_db gt 0
    meas ac unity_hz when loop_db = 0 fall = 1
    meas ac loop_phase find loop_deg at = unity_hz
    let margin = 180 + loop_phase
  else
    let margin = 180
  end
  if $vdiff_now lt 0
    let margin_idle_deg = margin
    print margin_idle_deg
    set idle_text = "$&margin"
  else
    let margin_hit_deg = margin
    print margin_hit_deg
    let phase_margin_deg = min($idle_text, margin)
    print phase_margin_deg
  end
end
.endc
.end
