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
1.45 for NMOS. Shaper1 is now an NMOS pair over two PMOS diodes (-2.6 to -2.8)
and shaper2 a PMOS pair over two PMOS diodes, whose gain of -2 is set by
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

At 4000 e- the 150 mV step at the shaper1 input starves one branch of the pair
by a factor of about 50, its diode node slows, the peak moves from 196 ns to
357 ns and the gain falls from 62 to 39 uV/e- (tt). The nonlinearity row is
not met (4.9 to 9.0 %). This is the case the plan's review raised, and it is
still open.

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
