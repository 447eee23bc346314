.. ----------------------------------------------------------------------------
.. design_review.rst
.. Failing cases found in the plan, and what answers each
.. ----------------------------------------------------------------------------

=====================
LOUPE design review
=====================

1. Scope
========

The plan of the channel was reviewed against the specification by reading and
hand calculation before the first cut, and again after it. The first cut was
then read as a whole, and the changed shaping chain, CSA reset and offset plan
that followed were reviewed once more from the specification and the changed
plan alone. Each case below is a concrete failure that the plan or the first
cut allowed. The tables give its severity, the fix taken in the design (or the
reason for none) and the bench or run that covers it. The figures of the
benches are those of the results table in the README, from the whole sign-off
run named there.

2. First review of the plan
===========================

The first review looked at ordinary operation and at the budgets. Its cases
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - O1
     - At 4000 e- the weak-inversion pairs see several n Ut, the starved
       branch slows, and gain and peaking time compress (about 9 %
       nonlinearity estimated).
     - high
     - Cf of 10 fF and the first shaping pole in the CSA rise, so shaper1
       sees an integrated signal; shaper1's pole on defined capacitance and
       the shaper2 nodes fast (case C3).
     - linearity bench, every corner
   * - O2
     - A single PMOS reset cannot sink a 2000 e- pulse in 125 ns and its
       noise is 2qI.
     - high
     - PMOS Krummenacher pair with a leakage mirror behind a low-pass; its
       noise is in .noise and printed by source.
     - pulse and noise benches
   * - O3
     - Three stacked NMOS diodes on a common substrate need 1.44 V at ss,
       0 C, and push the shaper1 pair into triode.
     - high
     - Every load diode sits in its own well with the bulk on its source;
       both shapers use two PMOS diodes a side.
     - pulse bench at ss_cold
   * - O4
     - Discriminator hysteresis makes the search read the falling trip point
       (1.27 LSB rms residue).
     - medium
     - Hysteresis of about 0.1 mV while cal = 0 and none while cal = 1.
     - disc bench; trim bench (search at cal = 1)
   * - O5
     - The R C spread of the corners (x1.25 to x0.80) exceeds the 200 to
       300 ns window.
     - medium
     - Most of the shaping in the CSA rise, which follows R alone; oxide
       shaping capacitors; a bias share that rises with temperature
       (case C2).
     - pulse bench, every corner
   * - B1
     - As O1; at ss_cold a 1 us coupling high-pass costs 12.6 % and the gain
       falls to 26 uV/e-.
     - high
     - Coupling time constant about 15 us.
     - pulse bench, every corner
   * - B2
     - Small-signal peaking time 307 to 326 ns at ss_cold and 181 to 193 ns
       at ff_hot.
     - high
     - As O5.
     - pulse bench, every corner
   * - B3
     - A default leakage diode carries 324 nA at 70 C and 11 pA at 0 C.
     - high
     - The sensor diode has eg = 0 and xti = 0; the noise bench prints the
       leakage current (1.004 nA at every corner).
     - noise bench
   * - B4
     - Calibration leaves the gain spread, 4 e- per percent at 400 e-.
     - medium
     - The trim bench measures each sample's threshold in injected charge
       through the whole channel, so gain mismatch is in the figure; the
       tail chains and shaper pairs are sized for matching.
     - trim bench, 20 seeds a corner
   * - B5
     - A halved DAC unit still covers the offset, so the planned circuit
       fault moves no binding row.
     - medium
     - The circuit fault that moves a model figure is a feedback capacitor
       drawn at twice its side, which fails the gain row. Steering the
       switches of the drawn core the wrong way is the layout fault, which
       the monotonicity row catches.
     - faults of both configurations

3. Limits, errors and mode changes
==================================

A second reading of the plan worked through limits and mode changes. Its
cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - L1
     - Hits are enabled at the latch while the threshold returns through
       Cc Ra, so a 150 e- pulse fires in the first microseconds.
     - high
     - The controller keeps done and hiten low for 20 cycles after cal
       falls (121 cycles in all), and the shaper2 inputs are tied to their
       own threshold lines until hits are enabled.
     - calibrate bench, which counts every hit edge after reset release
   * - L2
     - A DC trip measurement divided by a gain hides the gain mismatch.
     - high
     - The trim bench finds, per sample, the smallest injected charge that
       fires the whole channel at one fixed vt1 - vt2.
     - trim bench
   * - L3
     - Calibration can start before the bias and coupling nodes settle.
     - high
     - rst_n must stay low for 20 us after the supply is valid. The calibrate
       bench starts from a 1 us supply ramp with that reset time.
     - calibrate bench, every corner
   * - L4
     - The trim shift is n Ut ln(IA / IB), so it grows with temperature while
       the offset does not; a warm-up of 43 C leaves 33 e- rms.
     - medium
     - Recalibration through rst_n after a temperature change of more than
       20 C. ``make recalibration`` calibrates 20 seeds at each corner and
       measures them 20 C away.
     - recalibration run (doc/recalibration.rst)
   * - L5
     - No nominal peaking time fits the window over the plan's R C spread.
     - medium
     - As O5, with no adjust port: the window is met at every corner with
       about 7 to 10 ns to spare.
     - pulse bench, every corner

4. Review of the first cut
==========================

The first cut was read as at a design review: its netlists, benches,
measurement code and the logs of a whole sign-off run. Its cases are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - Offset before trim 408 e- rms at tt against a trim range of about
       +-880 e-, so one seed ends at code 127 and sets the dispersion.
     - high
     - Shaper2 pair of 40 um2, followers of 50 um2, a discriminator whose
       mirror sees equal drain voltages at the trip point, and a trim range of
       about +-50 mV. The trim bench prints each seed's code and whether it
       ended at a rail.
     - trim bench, 20 seeds a corner; disc bench
   * - R2
     - The shaper1 pair starves at 4000 e- and its pole slows (3.4 to 8.2 %
       nonlinearity).
     - high
     - As O1.
     - linearity bench, every corner
   * - R3
     - No defined second pole and every time constant scales with R C:
       201 to 339 ns.
     - high
     - As O5; the follower node is kept fast with four times the trim bias,
       because the drawn core's bit lines load it.
     - pulse bench, every corner, trim core extracted
   * - R4
     - The specification asks for a PMOS continuous reset; the
       Krummenacher pair was NMOS.
     - high
     - PMOS Krummenacher pair.
     - csa_loop benches, pulse bench
   * - R5
     - ENC 156 e- at ff_hot before extraction.
     - medium
     - The noise bench prints ENC by source. The worst corner is now under
       144 e- with the trim core extracted.
     - noise bench, every corner
   * - R6
     - Without mismatch a code stuck at mid-scale still passes the function
       rows.
     - medium
     - The calibrate bench runs a slow reference search on a second copy of
       the channel in the same deck and counts as an error a latched code more
       than one step from it. Without mismatch and with no systematic offset
       left, both codes lie at 64, so a stuck mid-scale code is still not seen
       there; the trim bench and its seeds cover the search with offsets.
     - calibrate bench, every corner
   * - R7
     - The search deck generator was untested.
     - medium
     - The search is the plain deck benches/trim_search.sp; tests run it on a
       stub channel with a known transfer and check every worst pick in both
       orders.
     - tests/test_trim.py
   * - R8
     - Stability shown for the CSA in normal operation only, and not for the
       discriminator's follower loop.
     - medium
     - Loop benches for the CSA in normal operation, in reset and while its
       reference tracks, and for the discriminator's follower loop.
     - csa_loop, csa_loop_reset, csa_loop_track and disc_loop benches
   * - R9
     - The search truncates, so every residual lies between 0 and +1 step.
     - low
     - One extra unit steers into one follower while cal = 1, half a step,
       so the residual is centred.
     - trim_core bench (half step), trim bench
   * - R10
     - An unused co-simulation deck, CI that assumed its tools, and
       documents out of step with the code.
     - low
     - The deck was removed, .ci/run checks every tool first and still prints
       the verdict and the open items when a test fails, and the documents
       name the run of their figures.
     - CI

5. Review of the changed chain
==============================

The changed shaping chain, CSA reset and offset plan were reviewed from the
specification and the changed plan alone, with single-device runs of the kit
for slope factors and corner spreads. Its cases are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - C1
     - With diode loads hung from vdd, shaper2's raised current would put
       the follower outputs above the 1.7 V supply at ss_cold.
     - high
     - The shaper2 loads hang from vss, so the outputs sit low; the plan's
       wording was ambiguous. At ss_cold the follower outputs sit at 1.49 V
       and the DAC keeps 0.21 V.
     - trim_core bench (follower headroom), pulse bench at ss_cold
   * - C2
     - Every R C time constant spreads 1.235 / 0.789 over the corners, so no
       single setting fits 200 to 300 ns.
     - high
     - The CSA rise carries most of the shaping and follows R alone (oxide
       C_L against the fixed sensor), and a high-threshold share of the bias
       current rises with temperature, which brought the spread to about
       1.4.
     - pulse bench, every corner
   * - C3
     - The CSA rise and decay form a near double pole, so shaper1 sees
       0.72 to 0.77 Q/Cf and its starved branch keeps only 0.29 of its rest
       current.
     - medium
     - Cf 10 fF.
     - linearity bench, every corner
   * - C4
     - A 16 um2 lvt shaper2 pair and its loads give 6.3 mV against a 6 mV
       share.
     - medium
     - A 40 um2 lvt pair (about 5.3 mV with the loads).
     - trim bench, 20 seeds a corner
   * - C5
     - The threshold would return through the 10 us active resistors after
       cal falls, and the CSA steps when its reset is released.
     - medium
     - The shaper2 inputs are tied to their own lines through switches until
       hits are enabled, and the coupling capacitors block the CSA step
       meanwhile.
     - calibrate bench, every corner
   * - C6
     - The 144 e- noise budget was not supported by a breakdown.
     - medium
     - The noise bench prints ENC by source at every corner. The leakage
       mirror's output device is the largest term.
     - noise bench, every corner
   * - C7
     - A half-unit current on one follower moves a quarter step, not half.
     - low
     - A full unit on one follower, which is half a step, while cal = 1.
     - trim_core bench (half step)

6. Planted faults
=================

Each planted fault is a patch that the sign-off applies to a copy of the
project, and each is a slip that a designer could make. The following table
gives what each one changes and the row that must miss under it.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Row that misses
   * - bias_startup_pullup_off
     - The start-up pull-up of the bias reference has its gate on vdd, so
       the reference can rest at zero current.
     - bias_startup
   * - csa_feedback_cap_side_doubled
     - The CSA feedback capacitor is drawn at twice its side, about four
       times its value.
     - gain
   * - layout_switch_gates_swapped
     - The two gate pads of every split switch island of the drawn core are
       named the wrong way round, so the trim runs backwards.
     - trim_monotonic (drawn core)
   * - ctrl_tie_keeps_bit
     - The controller keeps a trial bit on four hits out of eight, so a 4-4
       tie keeps the bit.
     - ctrl_failures

The feedback capacitor fault moves the model's figures. The model bench was
run on a copy with the patch applied, at seeds 1 and 2 of each corner
(``signoff sim signoff/loupe.toml model --samples 2``, schematic with the trim
core extracted, commit c16af43), and the mean of its figures over the two
seeds is set beside that of the same seeds without the fault (run S of the
datasheet, commit 39d51ad) in the following table. The threshold is the one
at the corner's shared line difference.

=========  ============  ==============  ===========  ================
corner     gain (uV/e-)  trim step (e-)  ENC (e-)     threshold (e-)
=========  ============  ==============  ===========  ================
tt         51.4 to 15.5  18.4 to 61.2    133 to 190   395 to 1313
ss_cold    44.9 to 14.1  19.5 to 61.9    141 to 203   392 to 1246
ff_hot     40.7 to 14.8  25.6 to 70.5    127 to 176   397 to 1093
=========  ============  ==============  ===========  ================

The gain falls to 0.30 to 0.36 of its value, so the step of the trim in
electrons grows by the inverse, and the lines that set the nominal channel to
400 e- put the faulty channel's threshold near 1100 to 1300 e-. Photons below
that charge are lost, and the model's noise-hit rate at that threshold falls
from 18 to 49 kHz to below 0.03 Hz. The pulse bench's gain row fails at every
corner.

7. Review of the signed-off channel
===================================

The signed-off channel was read again with its benches and model. Its cases
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R11
     - Each sample took vt1 - vt2 from its own gains, so the gain spread left
       the dispersion and the model.
     - high
     - Every sample and the model take the corner's one line difference, the
       nominal channel's 400 e- setting.
     - trim and model benches
   * - S1
     - An alterparam expression kept its first token, so disc_loop measured
       both states 1 V from the trip point.
     - medium
     - Each state is a literal. The 60 deg row misses at tt and ff_hot and
       is listed open.
     - disc_loop bench
   * - S2
     - Above 4000 e- the input can overshoot its baseline by more than the
       threshold after the undershoot, giving several hits.
     - medium
     - The input charge is specified up to 4000 e-.
     - datasheet, section 3
