.. ----------------------------------------------------------------------------
.. design_notes.rst
.. Design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=======================
LOUPE design notes
=======================

Each note gives a failure seen in simulation, its cause and the fix that was
taken. Figures are from the schematic at the corner named.

1. Mirror ratios set by width
=============================

A shaper tail mirrored 1.6 times from its reference gave the same current as
the reference. The kit's MOS models are binned by width, so devices of
different width follow different parameter sets and a width ratio is not a
current ratio. Ratios are now made of repeated identical devices.

2. PMOS slope factor near 2
===========================

Shaper1 was first a PMOS pair over three NMOS diodes and gave -1.7 instead of
-3, because the kit's PMOS has a weak-inversion slope factor of about 2 against
1.35 to 1.45 for NMOS. Shaper1 is now an NMOS pair over two PMOS diodes (-2.4
small-signal with the diodes' own conductance) and shaper2 a low-threshold
PMOS pair over two low-threshold PMOS diodes, whose gain near -2 is set by
geometry alone. The trim followers carry 100 nA each instead of 50 nA for the
same reason.

3. Shaper2 output level against the followers
=============================================

Three NMOS diodes put the shaper2 outputs at 1.0 V (1.13 V at ss, 0 C), and
the PMOS followers lifted them to 1.64 V, leaving the DAC no headroom at
1.7 V. The PMOS diode stack of note 2 sits at 0.75 V instead.

4. CSA oscillation with a mirrored Krummenacher branch
======================================================

With the out-side current of the Krummenacher pair mirrored straight back
into the input, the node between the mirror devices and the 200 fF of gate on
the output gave a second pole near the feedback corner, and the amplifier
oscillated at about 1 MHz. The pair devices were made small, so the output
node stays light, and the mirror was given a 2 us low-pass, which is the
Krummenacher arrangement.

5. Fold sink noise
==================

The fold sink copies its 200 nA reference 17.5 times, noise included, and
gave a third of the output noise (ENC 260 e- at tt). Its gate is now
low-passed by eight long triode devices into 0.7 pF (ENC 144 e- at tt).

6. Filter chain without an operating point at ss
================================================

The sink gate filter made of standard-threshold triode devices left the
operating point unsolvable at ss, 1.7 V, 0 C, where those devices barely turn
on. Low-threshold devices fixed it.

7. CSA stuck at its rail after power-up
=======================================

The supply ramp couples the input node about 0.2 V above its operating point
through the input device's gate-source capacitance, and the 4 nA Krummenacher
tail then needs about 15 us to discharge it. A switch now ties the input, the
output and the Krummenacher reference together while cal = 1, so the pair rests
balanced and the amplifier leaves calibration at its operating point. The
low-pass capacitor of the leakage branch, first tied to vdd so that its mirror
started off, started above its level and took 15 us to come down on the 2 nA
of the pair; with the reset switch taking the mirror's start-up current it is
tied to ground again and settles in about 3 us.

8. Large-signal compression in shaper1
======================================

With Cf = 3.9 fF the 150 mV step at the shaper1 input starved one branch of
the pair by a factor of about 50 at 4000 e-, its diode node slowed, and the
nonlinearity reached 4.9 to 9.0 %. Cf is now 10 fF and the first pole is the
closed-loop rise of the CSA, so shaper1 sees at most about 50 mV (1.4 n Ut) and
its starved branch keeps at least 0.42 of its rest current. Shaper2 branches
run at 400 nA, so their nodes stay faster than the shaping poles where a
branch starves (note 28). The linearity bench gives 0.3 to 0.9 % over the
corners.

9. Trim bias settling
=====================

The trim reference drove about 9 pF of unit gates from the 50 nA that the
bias block sinks, and took about 100 us to settle after power-up. The
calibration then read a drifting offset and latched a wrong code, so the
channel fired continuously after done. The reference and fixed sources are
now small fingers, the unit gate line has its own NMOS drive and a start-up
kick that turns itself off, and the trim settles in 8 us at tt and 12.5 us at
ss and ff (unit current within 1 %, from a 1 us ramp), inside the 20 us reset
and 8 us start phase.

10. Threshold dispersion from gain mismatch
===========================================

After the trim the DC offset of every mismatch sample was within 5 to 18 e-,
yet the threshold measured with injected charge spread by 32 e- rms at tt.
The charge gain varied by 17 % between samples, nearly all of it in shaper1.
Leakage and CSA offsets left the shaper1 pair about 60 mV out of balance, so
one branch was partly starved and its pole moved with every offset, and the
Krummenacher tail and shaper tails were mirrored through devices of about
1 um2. Shaper1 now takes as its reference the CSA output itself, low-passed
at 50 us, so the pair rests balanced, and the tail chains and the shaper1
pair use devices of 8 to 32 um2. The spread of the 2000 e- peak over eight
samples fell to about 4 %.

11. Discriminator offset
========================

The first discriminator tripped where its sum node sat near 1.1 V while the
NMOS mirror diode that fed it sat near 0.5 V, so the mirror devices ran at
different drain voltages and gave a systematic offset of -6.6 mV at tt and
-10.9 mV at ff, 70 C. A cascoded mirror removed most of it but slowed the
comparator beyond 80 ns at ss. The OTA is now a single-mirror pair: xinn
feeds an lvt PMOS diode (xload) and the copy (xcopy) works straight into sum
against xinp. The gain device xamp runs at the current density of xload, so
sum trips at the level of the load node, and both the pair and the mirror see
equal drain voltages. The systematic offset is -0.30, -0.10 and -1.14 mV at
tt, ss_cold and ff_hot, from ramps of 0.0625 mV/us (benches/disc.sp). At
ff_hot it misses the 1 mV aimed at; it grew from -0.43 mV when the detector
of note 17 moved lower in the dead band, which points at follower leakage at
70 C, and it is not yet removed. The random offset is 3.4 mV rms at ss_cold
over 20 seeds (with the lvt detector of note 17). The lvt mirror devices are
2 x 6 um in strong inversion, where their transconductance is a fraction of
the pair's, and keep the pair out of triode at ss, 1.7 V, 0 C. The 600 e-
pulse of the bench fires 297, 339 and 251 ns after its start at tt, ss_cold
and ff_hot, against 267, 347 and 223 ns for the first cut.

12. Reference tracking that loaded the CSA
==========================================

The switch that lets the shaper1 reference follow the CSA output while hits
are disabled first tied 0.5 pF straight onto the amplifier output. At ff,
70 C the loop then rang after reset, and the release of the switch kicked the
output down by 0.7 V, which fired the channel just after done. The switch now
reaches the output through an always-on long device of about 0.4 MOhm.

13. ngspice traps met in the benches
====================================

A DC sweep through the discriminator needs gmin stepping at every point and
took minutes, so the trim search finds trip points by bisection on operating
points. Inside a control loop a vector belongs to the plot that was current
when it was made, so values are copied into shell variables before each new
analysis, and a shell variable loses a leading minus sign.

14. Trim range of long followers
================================
Followers of 5 x 10 um, sized for matching, ran in moderate inversion, where
the level shift per step is larger than n Ut. The trim covered +-64 mV with
steps of 0.94 to 1.15 mV at ss_cold, above the 0.9 mV allowed. Followers of
20 x 2.5 um keep the same 50 um2 in weak inversion and give +-48.6 mV with
steps of 0.71 to 0.88 mV at ss_cold (benches/trim_core.sp). Their
differential offset with the fixed sources is 1.96 mV rms (20 seeds, ss_cold).

15. Trim settling with long fixed sources
=========================================

Fixed sources and reference made of 1 x 8 um fingers, like the DAC unit,
halved their mismatch but loaded the ib node with four times the gate area.
The level shift at code 0 then took 35 us at ss_cold to settle within 0.3 mV
after a 1 us supply ramp, later than the search starts. The 1 x 2 um fingers
were kept (18.6 us at ss_cold, 14.6 us at tt), because their share of the
follower offset is only about 1.2 mV rms.

16. Truncation residual of the search
=====================================

A fixed current on one follower only moves the transfer, and the search then
ends half a step further, so the residual still lies between 0 and one step.
The shift must act during the search alone. One more DAC unit is steered into
outp while cal = 1 (xhalf, xswh), which raises the level by half a step because
a code step moves one unit from one follower to the other. The trim core has
a cal port for it.

17. Discriminator output level across corners
=============================================

With the sum node held at the level of the lvt load, the gate node rested at
0.74 V at ff, 70 C, where the detector inverter drew 2.6 uA and tripped 17 mV
off. The detector is now xdet, a PMOS from vdd driven by the gate node against
a 100 nA sink, so its trip level is referred to vdd like the sum node. An lvt
xdet, a copy of xamp, tripped only where the NMOS follower had lifted gate
close to vdd, which at ff, 70 C needed a large deficit current: the charge
that fired the channel after the trim was 545 e- on average against 400 e-.
A standard-threshold xdet trips lower in the dead band. Over 20 seeds the
charge that fires the trimmed channel is now 427, 437 and 453 e- on average
at tt, ss_cold and ff_hot, with the DC residual centred by note 16 (mean
+1.1, +1.0 and +5.7 e-). An lvt PMOS follower on
sum narrowed the dead band and was faster, but its leakage at ff, 70 C gave
-1.5 mV of offset, so the standard device stays.

18. Discriminator mirror at ss, 1.7 V, 0 C
==========================================

Standard-threshold mirror devices of 2 x 2 um put the load node at 0.64 V at
ss_cold, the pair left saturation, and the 600 e- pulse no longer fired. The
lvt devices in strong inversion of note 11 sit near 1.1 V there. With the
first lvt mirror of 1 x 3 um the random offset was 5.1 mV rms at ss_cold
(20 seeds), so the mirror grew to 2 x 6 um.

19. Measures in repeated runs
=============================

In benches/disc.sp a measure on a vector made by let read the vector of the
first transient in the second one, and the trip points of the second run came
out 2 mV wrong. The switching also kicks the discriminator inputs back, so
the trip points are read from the stimulus and mapped through the trim core's
gain, which is taken away from the trip.

20. Discriminator input pair against the shaping
================================================

An input pair of 6 x 2 um doubled the gate load on the follower outputs and
moved the peaking time at tt from 273 to 293 ns, so the pair stays 6 x 1 um.
The 50 um2 followers of note 14 load the shaper2 outputs as well. They add
5 ns of peaking at tt but 51 ns at ss_cold (339 to 391 ns), where followers
of 8 x 2 um added none. Standard-threshold followers of 8 x 2 um, which would
match as well, leave the DAC no headroom at ss_cold. This is open, and the
defined second pole of shaper2 has to include this load.
=======
21. Standard-threshold pair in shaper2
======================================

A pfet_01v8 pair of 20 um2 on the 0.8 V threshold lines needed 0.88 V of
source-gate voltage and left its tail source 0.12 V from vdd at tt, in triode.
The pair is now pfet_01v8_lvt of 40 um2 and each load diode 49 um2, which
gives about 5.3 mV rms of shaper2 offset at the discriminator input.

22. Load diodes out of weak inversion at the corners
====================================================

Two low-threshold PMOS diodes drop about 0.5 V each at ss, 1.7 V, 0 C and
under 0.2 V each at ff, 1.9 V, 70 C. Narrow shaper1 diodes put the shaper1
pair in triode at ss (outputs at 0.61 V), and W/L = 16 diodes sat below 4 Ut
at ff and cut the shaper1 gain by a fifth. Shaper2 diodes of W/L = 20 put the
follower outputs at 1.58 V at ss, 0.12 V from the 1.7 V supply, which left the
DAC of the trim in triode and slowed the follower node to 57 ns. W/L = 8 in
shaper1 and W/L = 25 in shaper2 hold both ends: at ss_cold the shaper2
outputs sit at 0.97 V and the DAC keeps 0.21 V, and at ff_hot the follower
outputs sit at 0.61 V and the discriminator tail keeps 0.18 V.

23. Peaking time spread over corners
====================================

With the first bias the peaking time was 319 ns at ss_cold and 185 ns at
ff_hot, a ratio of 1.7 against the window's 1.5. Three causes were found and
fixed:

- The bias output devices were wider than the core diode, and the kit's
  binned models moved that ratio by 10 % over the corners. Every NMOS of the
  core and the outputs is now a 2 x 2 unit, and the Krummenacher tail is fed
  from copies of the ib diode.
- The core current n Ut ln(8) / R fell by 40 % from ff_hot to ss_cold, while
  the PMOS slope factors rose, so every node's gm fell by a third. A
  high-threshold copy of the PMOS mirror now returns a share of the core
  current that grows with temperature and with a fast process, and the
  block outputs move by only 22 % from ss_cold to ff_hot.
- The follower node of the trim core slowed at ss_cold while its DAC was in
  triode (note 22).

Cf is a 10 fF MIM whose perimeter share moves it by +22 / -19 % (a large MIM
moves +14 / -13 %), so C_L is a gate-oxide capacitor, and its ratio to Cf
makes the CSA rise faster at ss_cold and slower at ff_hot, against the rest.
The pulse bench gives 290 ns at ss_cold, 277 ns at tt and 210 ns at ff_hot.

24. Leakage mirror noise
========================

The noise bench gives the ENC of each source. The output device of the
Krummenacher leakage mirror carries (I_K + I_L) / 2 into the input and gives
about 100 e- of the 135 e- at tt, the largest source. A mirror of five long
devices in series, meant to move it toward moderate inversion, removed none of
that noise and left no operating point at ss, 0 C. The tail was lowered from
4.7 to 2.6 nA instead, the reference that the pair compares with was
filtered below the shaping band, and the fold sink was made twice as long,
which halved its share.

25. CSA at its rail after the reset
===================================

The first PMOS tail units (1 x 16) loaded the tail gate with about 1 pF, which
the 20 nA diode took 25 us to charge after power-up, and the leakage mirror
capacitor, tied to vss, then needed 30 us more on the tail current. The CSA
output fell to 0.07 V after the reset and the calibration measured a gain of
1 uV/e-. The tail units are now 0.42 x 8 and the mirror capacitor goes to
vdd, so the diode pulls its gate down from above in a few us.

26. Krummenacher reference in reset
===================================

In reset the switch ties in to out, and the first cut also tied the
Krummenacher reference to them. With a single triode device filtering the
reference, that tie drew about 260 nA from the output at ff, 70 C, more than
the 0.2 uA output branch, and the reset loop had no gain. With four devices
in series, the reference, pulled down to the input level (0.68 V at ss, 0 C),
recovered through the filter for 20 us after the release, the shaper1
reference tracked a moving output, and the 600 e- pulse gave no hit at
ss_cold. The reference is now never tied, so only the output moves at the
release, in about 4 us. Its capacitor had also slowed the unity-feedback loop
in reset, whose phase margin fell to 30 deg without it, so a 600 fF gate
capacitor is switched onto the output while rst = 1 (73 to 82 deg).

27. ngspice noise by device
===========================

ngspice writes the integrated noise of every device to its noise2 plot only
when .noise is given a summary interval. Devices inside subcircuits are named
onoise_total.DEVICE with their parts after a dot, and a top-level diode
onoise_total_d.NAME with its parts after an underscore.

28. Starved shaper2 branches
============================

At 4000 e- the shaper1 pair keeps at least 0.42 of its rest current in its
starved branch, so the node that carries the second pole stays within the
quarter rule. The shaper2 pair sees about 100 mV and its starved branch falls
to 0.22 (tt), 0.26 (ss_cold) and 0.36 (ff_hot) of rest. Its nodes settle in
11 to 15 ns at rest, about half of the shaper1 pole rather than a fifth, since
more current would lift its outputs and take the headroom of note 22. The
linearity bench gives at most 0.9 % (ff_hot), so the case is kept as it is.

29. Double hit at ss_cold
=========================

At ss_cold the whole-channel bench gives two hits for the 600 e- pulse: the
discriminator output rises 266 ns after the injection, falls 25 ns later and
rises again for 0.6 us. The pulse at the discriminator input rises
monotonically (pulse bench), and tt and ff_hot give one hit. The crossing
comes late, near the top of the pulse where the input moves slowly, and the
gain monitor of that bench reads 2.03 for vt1 - vt2 against 1.69 from the
operating point, because the monitor channel has not settled 5 us after its
own reset. The case is open.


30. Nulling code searched between analyses
==========================================

The calibrate bench first searched the nulling code by operating points on a
reference channel before and then after the transient. ngspice starts the
co-simulated controller once a run, so every further analysis printed
warnings from d_cosim and the sign-off voided the run. A staircase of every
code at 200 ns a code read two codes high, because the trim output settles
for about 1 us after a code change. The reference channel now runs a slow
successive approximation of its own (4 us of settling and one sample a bit)
from the same Icarus image as the controller, within the one transient.

31. Reference channel switched off
==================================

Switching the reference channel's supply off at 65 us made ngspice step back
in time at ss_cold after Icarus had advanced, and the run stopped with a time
reversal in the co-simulation. The reference now stays powered to the end.

32. Start-up bench blind to a dead reference
============================================

The start-up bench measured the settling of the reference gate to 95 % of its
own final level, so a reference that never started, resting at zero current,
passed with a start-up time near zero. The bench now also takes the channel's
supply current at the end, less the threshold-line divider, and counts a
channel that draws less than 1 uA as not started (1 ms).

33. Follower node of the drawn trim core
========================================

With the trim core extracted, the bit lines (15 to 61 fF each) and the
follower wells loaded the follower outputs, and the peaking time grew by about
70 ns at tt (348 ns against 279 ns on the schematic). The trim bias is now
four times larger (200 nA from the bias block), which scales every current of
the core, the range and steps in millivolts stay as they were, and the CSA load
capacitor was lengthened from 3.4 to 4.6 um to centre the window with the
core extracted (280, 290 and 207 ns at tt, ss_cold and ff_hot).

34. Peaking time with fast devices and high passives
====================================================

The crossing of ff devices at 1.9 V and 70 C with high R and C gives a peaking
time of 199.4 ns, 0.6 ns short of the window, and a gain of 32.5 uV/e-
(``make crossings``, doc/crossings.rst). The CSA rise follows C_L / Cf, and
C_L is gate oxide while Cf is MIM, so a high MIM shortens the rise where every
other time constant of that crossing is short already. The case is listed
among the open items. A MIM part in C_L, or a Cf of oxide, would make the
ratio track, at the cost of the spread between ss_cold and ff_hot that the
oxide C_L now takes up.

35. Controller layout
=====================

The controller is placed and routed by the stock OpenROAD flow for sky130hd
with the settings in flow/loupe_ctrl, either by ``make ctrl-flow`` or by the
ctrl_flow bench of the sign-off. Synthesis reads the SystemVerilog through the
read_slang command built into yosys. The die is fixed at 80 um by 80 um with a
60 um by 60 um core. Every OpenROAD step times the slow (ss, 1.60 V, 100 C) and
the fast (ff, 1.95 V, -40 C) Liberty corners together at 2 MHz, with the 5 %
derate in the SDC, and repairs hold to a margin of 0.2 ns. The routed database
is then timed again in OpenSTA with the flow's extracted parasitics, and each
corner is reported on its own.

The figures printed by the ctrl_flow bench are given in the following table.

==========================  ==========  ==========
Figure                      Slow        Fast
==========================  ==========  ==========
Worst setup slack           396.980 ns  398.732 ns
Worst hold slack            0.846 ns    0.197 ns
==========================  ==========  ==========

Detailed routing ends with no violation. The layout holds 191 cells, of which
33 are flip-flops and 12 are hold delay gates, besides 46 taps and 281 fill
cells, and the flow reports a design area of 2053 um2. The flow takes about
1.5 minutes on two threads.

The setup slack is set by the port budgets of 20 % of the period on hit,
rst_n and the outputs. The longest path between registers arrives after
4.5 ns at the slow corner. The worst hold path is a register's own feedback
(votes[2]) at the fast corner, which keeps 0.197 ns of the 0.2 ns that the
flow repaired to.

36. Trip point of the model inside the hysteresis
=================================================

The first model took the discriminator's trip point at mid-code from the same
bisection on operating points that the trim search uses. On 20 seeds at tt
its code was one above the search's in four seeds, each time with the margin
at the last bit within a few electrons. Within the hysteresis band the
operating point can settle on the firing branch, where the hysteresis current
flows, so the bisection finds a trip up to 0.2 mV below the rising one that a
pulse and the search at cal = 1 meet. The model bench now approaches the trip
from below on a slow ramp after the bisection and takes the rising trip. The
codes then differ in 2, 1 and 1 of 20 seeds at tt, ss_cold and ff_hot, in
both directions.

37. Array drawn with independent bit currents
=============================================

The first 10,000-channel array drew each bit current of the DAC on its own
from its spread over the seeds, and gave 21 to 26 e- rms of dispersion where
the seeds give 5 to 9. The bits of one channel share its ratio of unit to
fixed current, which varies over the seeds, so drawn apart each bit carried
that ratio's spread as mismatch and the code steps became uneven. The array
now draws the ratio once for a channel and each bit's deviation from its
binary weight on its own, and the same for the mean and the difference of the
two follower slopes.

38. Peaking time over the seeds
===============================

The model bench measures each seed's pulse through the whole channel. Over 20
seeds the peaking time spans 240 to 356 ns at tt, 262 to 380 ns at ss_cold
and 184 to 217 ns at ff_hot in the sign-off run at dfed927, about the nominal
280, 290 and 207 ns of the pulse bench. Operating points of the 20 seeds at tt show every branch current
moving together: the CSA input device carries 3.59 uA on average with 14.9 %
rms over the seeds, in the two shortest and two longest seeds the shaper
tails follow by the same ratio, and the peaking time goes as that current to the power -0.71 (correlation -0.97). The
channel's own bias reference therefore carries the spread, and the
weak-inversion time constants follow it. The peaking row holds the
nominal channel at each corner. A reference shared by a column of channels,
or a reference of larger devices, would remove the spread, and is a change of
the plan that is not made here. It is listed among the open items.
=======
39. Resets in the trim search
=============================

Each step of the trim search changed a parameter with alterparam and then
reset the circuit, so every one of the 51 analyses of a sample began by
parsing the deck and the kit's models again. A reset took about 0.45 s,
against about 1 s for an operating point, which always needs gmin stepping,
and 5.5 s for a transient. The deck now sets the code bits, cal, hit and the
line difference with alter on their sources and the charge with alter on the
PWL of vstep, and the circuit is never reset. The threshold at the shifted
temperature of the recalibration bench is found in the same loop as the main
one, because option temp takes effect without a reset. Values that outlive an
analysis are kept in the const plot in place of shell variables.

The operating points go straight to gmin stepping from zero (noopiter), as
they did after a reset, and the solver is KLU. The charge step arrives 20 ns
after the start in place of 1 us, because the channel rests at its operating
point until the step. The CPU time of one sample, with the old and the new
deck run side by side on the same seed, is given in the following table.

=========  =========  =========
Corner     Old deck   New deck
=========  =========  =========
tt         126 s      57 s
ss_cold    133 s      82 s
ff_hot     130 s      73 s
=========  =========  =========

The shell variables held six digits, so the old deck read the line gain to
about 0.2 % and set the threshold lines in steps of 0.1 mV. With that rounding
reproduced, the new deck gives the old trim codes and thresholds exactly.
Without it, the threshold moves by one bisection step (2.34 e-) in some
samples, in the direction that the rounding predicts.

Inside the hysteresis of the discriminator (about 0.1 mV while cal = 0), an
operating point solved from zero fires at some line differences and not at
others, in no monotonic order, in the old deck as in the new. The trip points
of the two decks therefore differ by up to the width of that window, which is
2 to 4 e- in the offsets. The codes and thresholds do not depend on it.

40. Sign-off time
=================

The whole CI run at commit 437f0da took 46 minutes on 8 cores, against an aim
of 30, while two other simulations shared the machine, and the run at
4e4a64b, alone on the machine, took longer than 30 minutes as well. The
sign-off starts its runs in the order of the rows, so the three calibrate
runs, whose row follows the 60 trim searches and the 60 model samples, begin
last and set the end of the run. Four changes shorten it.

- The calibrate deck solves with KLU and sends its operating point straight
  to gmin stepping. Its run at tt went from 10.2 to 5.3 minutes with the same
  figures.
- The model deck runs its two noise analyses first with the sparse solver,
  then resets once and runs the rest with KLU. A sample went from about 60 to
  42 s, and on two seeds at tt the figures moved by at most 0.3 % (gain) and
  4 ns (peaking time). Its ramp runs with a 50 ns step in place of 20 ns,
  which moved the threshold of those seeds by 0.03 e-.
- The trim search finds the trip point at code 64 alone, in 12 steps over
  +-50 mV of line difference (24 uV a step). The trip point at the trimmed
  code was a second reading of the residual that the threshold gives, and
  fell inside the hysteresis window anyway.
- The threshold bisection runs 8 steps over 100 to 700 e- in place of 9 over
  0 to 1200 e-, at the same 2.34 e- a step.

With these changes the whole CI run took 29 minutes at dfed927 and 33 minutes
at 853a58e, which changed only documents, on the same machine with nothing
else running. The spread lies in the spec stage (22 and 25.5 minutes). The
fault stage takes 4 to 4.5 minutes, most of it the start-up bench under the
start-up fault, which runs two corners at a time for about 2.2 minutes each.

