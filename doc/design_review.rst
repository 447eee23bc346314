.. ----------------------------------------------------------------------------
.. design_review.rst
.. Failing cases found in the plan, and what answers each
.. ----------------------------------------------------------------------------

=====================
LOUPE design review
=====================

1. Scope
========

The plan of the channel was reviewed against the specification twice, by
reading and hand calculation, before and during the first cut. Each case below
is a concrete failure that the plan allowed. The tables give its severity, the
fix taken in the design (or the reason for none) and the bench or run that
covers it. Figures are from the schematic, in the bench and at the corners
named.

2. First review
===============

The first review looked at ordinary operation, limits and mode changes, and
the budgets. Its cases are listed in the following table.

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
     - Cf 3.9 fF with the integrating poles on oxide capacitors. The
       compression is confirmed in shaper1 (62 to 39 uV/e- from 250 to
       4000 e- at tt) and is not yet fixed.
     - linearity bench, every corner; open in signoff/pending
   * - O2
     - A single PMOS reset cannot sink a 2000 e- pulse in 125 ns and its
       noise is 2qI.
     - high
     - Krummenacher NMOS pair (4 nA tail, about 50 MOhm, 200 ns decay) with
       a 2 us low-pass on the leakage branch; its noise is in .noise (ENC 128
       to 156 e-).
     - pulse and noise benches
   * - O3
     - Three stacked NMOS diodes on a common substrate need 1.44 V at ss,
       0 C, and push the shaper1 pair into triode.
     - high
     - Every load diode sits in its own well with the bulk on its source;
       the stacks are two PMOS diodes in both shapers.
     - pulse bench at ss_cold (gain 49 uV/e-)
   * - O4
     - Discriminator hysteresis makes the search read the falling trip point
       (1.27 LSB rms residue).
     - medium
     - Hysteresis about 0.2 mV while cal = 0 and none while cal = 1.
     - trim bench (search at cal = 1)
   * - O5
     - The R C spread of the corners (x1.25 to x0.80) exceeds the 200 to
       300 ns window.
     - medium
     - Shaper poles on gate-oxide capacitors, whose spread is smaller than
       MIM's. Peaking 273, 338 and 201 ns at tt, ss_cold and ff_hot: the trim
       followers now add 40 ns at ss_cold, so the row is open.
     - pulse bench, every corner
   * - B1
     - As O1; at ss_cold a 1 us coupling high-pass costs 12.6 % and the gain
       falls to 26 uV/e-.
     - high
     - Coupling time constant about 10 us; gain 59, 49 and 55 uV/e-.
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
       through the whole channel, so gain mismatch is in the figure. After
       larger tail and shaper devices it gave 15.6, 22.9 and 14.8 e- at tt,
       ss_cold and ff_hot; the last run gives 51.5, 69.8 and 34.5 e-, an
       open regression. The model that carries it is not built yet.
     - trim bench; model pending
   * - B5
     - A halved DAC unit still covers the offset, so the planned circuit
       fault moves no binding row.
     - medium
     - The circuit fault will steer the MSB group to the wrong follower.
       Not built yet.
     - pending (faults)

3. Second review
================

The second review worked further cases through the plan. They are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - Hits are enabled at the latch while the threshold returns through
       Cc Ra, so a 150 e- pulse fires in the first microseconds.
     - high
     - The controller keeps done and hiten low for 20 cycles after cal falls
       (121 cycles in all), and the shaper2 inputs are tied to the threshold
       lines until hits are enabled, so the threshold is set without waiting
       for the coupling time constant.
     - calibrate bench, which counts every hit edge after reset release
   * - 2
     - A DC trip measurement divided by a gain hides the gain mismatch.
     - high
     - The trim bench finds, per sample, the smallest injected charge that
       fires the whole channel at one fixed vt1 - vt2 (400 e- from a
       mismatch-free run at the same corner).
     - trim bench
   * - 3
     - Calibration can start before the bias and coupling nodes settle.
     - high
     - rst_n must stay low for 20 us after the supply is valid. The CSA is
       reset while cal = 1, the shaper1 reference tracks the CSA output until
       hits are enabled, and the trim bias settles within 12.5 us. The
       calibrate bench starts from a 1 us supply ramp with that reset time
       and passes at every corner.
     - calibrate bench
   * - 4
     - The trim shift is n Ut ln(IA / IB), so it grows with temperature while
       the offset does not; a warm-up of 43 C leaves 33 e- rms.
     - medium
     - Recalibration through rst_n is required after a temperature change of
       more than 20 C. The mismatch run that calibrates at one temperature
       and measures at the other end of that change is not built yet.
     - pending (recalibration run)
   * - 5
     - No nominal peaking time fits the window over the plan's R C spread,
       and the fallback bias adjust has no port.
     - medium
     - The integrating capacitors are gate oxide, not MIM, so the spread of
       the shapers is smaller than the case assumes, and no bias-adjust port
       was added. With the trim followers the spread is 201 to 338 ns, so the
       case still holds for the whole channel and the peaking row is open.
     - pulse bench, every corner
