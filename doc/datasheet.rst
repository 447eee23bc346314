.. ----------------------------------------------------------------------------
.. datasheet.rst
.. LOUPE channel datasheet
.. ----------------------------------------------------------------------------

==============================================
LOUPE self-calibrating photon-counting channel
==============================================

1. Design
=========

LOUPE is the pixel channel of a photon-counting X-ray imaging chip on SKY130.
It takes the charge of a hybrid-bonded sensor pixel (100 fF, 1 nA of leakage)
and gives one hit pulse for each photon whose charge exceeds a global
threshold. It runs from 1.8 V over 1.7 to 1.9 V and 0 to 70 C. After reset a
small controller nulls the channel's own threshold offset with a 7-bit trim,
so that a large array can share one pair of threshold lines (vt1, vt2).

::

    sensor 100 fF, 1 nA          vt1 vt2 (global)          code[6:0]   cal   hiten
        |                            |   |                      |        |      |
    in -+--[CSA]--csa_out--[SHAPER1]====[Cc]==[SHAPER2]====[TRIM]====[DISC]--+--[AND]-- hit
           Cf 10 fF MIM     NMOS pair      MIM  PMOS pair   2 PMOS     OTA +   |
           PMOS Krumm-      2 PMOS diodes  0.6p 2 PMOS      followers  current |
           enacher reset    (x -2.8)            diodes (x -2) + 7b DAC comp.   |
           rise = 1st pole  2nd pole            fast        drawn core         | comp
    clk, rst_n ----------------------------------------[CTRL: SAR, 8-sample majority]
    [BIAS: beta-multiplier reference with start-up] -> one current for every block

The charge-sensitive amplifier (CSA) is a folded cascode with a 10 fF MIM
feedback capacitor and a PMOS Krummenacher reset, which sets the decay and
takes the sensor leakage. Its rise, set by an oxide load against the feedback
capacitor, is the first shaping pole. The first shaper is an NMOS
weak-inversion pair on PMOS diode loads, whose gain (about -2.8) follows from
geometry and whose diodes give the second pole. The second shaper, behind
600 fF MIM coupling capacitors, is a PMOS pair on PMOS diodes. The threshold
enters there as the difference of the DC levels of its two inputs, taken
from vt1 and vt2. Two PMOS source followers carry the signal to the
discriminator, and a 7-bit binary current DAC steers their bias currents,
so the trim moves the differential level by n Ut ln(I_A / I_B). This trim
core is drawn (common-centroid unit array) and simulated from its extracted
netlist. The discriminator is an OTA into a current comparator with a small
hysteresis, off while cal is high.

The controller (SystemVerilog, synthesised on the kit's standard cells) holds
cal high after reset, so that both shaper2 inputs take vt1 and the
discriminator reports the sign of the channel's own offset. It then runs a
successive-approximation search over the seven DAC bits, with a majority of
eight samples of the synchronised hit for each bit, latches the code, drops
cal and enables hits. During cal a half-step unit is steered to one
follower, so the search centres the remaining error on zero.

2. Ports
========

The channel (loupe_channel) has the following ports.

=============  =========  ==========================================================
Port           Direction  Function
=============  =========  ==========================================================
vdd, vss       supply     1.8 V supply and ground
in             input      sensor pixel (charge input of the CSA)
vt1, vt2       input      global threshold lines, about 0.8 V, threshold set by vt1 - vt2
cal            input      calibration: both shaper2 inputs on vt1, hysteresis off, half-step unit on
code0..code6   input      trim code, LSB first, a larger code raises the threshold
hiten          input      hit enable, low while the threshold lines settle
hit            output     hit pulse, gated by hiten
comp           output     discriminator output, not gated, read by the controller
=============  =========  ==========================================================

The controller (loupe_ctrl) has the following ports.

=============  =========  ==========================================================
Port           Direction  Function
=============  =========  ==========================================================
clk            input      2 MHz clock
rst_n          input      asynchronous reset, active low, released through two flip-flops
hit            input      the channel's comp output, synchronised by two flip-flops
code[6:0]      output     trim code, 64 during reset
cal            output     high from reset until the code is latched
done           output     high with hiten, once the code is latched and the channel has recovered
hiten          output     high 20 cycles after cal falls
=============  =========  ==========================================================

3. Operating conditions
=======================

The channel is specified under the following conditions.

==================================  =========================================
Condition                           Value
==================================  =========================================
Supply                              1.8 V, 1.7 to 1.9 V
Temperature                         0 to 70 C
Sensor                              100 fF, 1 nA leakage with its shot noise
Threshold lines                     0.8 V common level, vt1 - vt2 sets the threshold
Input charge                        up to 4000 e- for one hit per photon
Controller clock                    2 MHz
Test charge injection               1.7 fF capacitor from a voltage step with a 1 ns edge
==================================  =========================================

The input charge is specified up to 4000 e-, the end of the linearity range.
A larger charge can give more than one hit for one photon, because after the
undershoot the discriminator input can overshoot its baseline by more than
the threshold.

Every row is simulated at the three corners of the following table. The
crossings of the ranges (fast devices at 1.7 V and 70 C, each device corner
against the opposite passives) are run outside CI and given in section 9.

=========  =======  ======  =======  ==================
Corner     Devices  Supply  Temp.    Resistors and MIM
=========  =======  ======  =======  ==================
tt         tt       1.8 V   27 C     typical
ss_cold    ss       1.7 V   0 C      high
ff_hot     ff       1.9 V   70 C     low
=========  =======  ======  =======  ==================

4. Performance
==============

Every figure of this section names the run that made it, from the following
table. The sign-off run simulates every analog block as its schematic, with
junction areas and estimated wire loads, and the trim core as extracted from
its layout.

.. list-table::
   :header-rows: 1
   :widths: 6 74 20

   * - Run
     - Command
     - Commit
   * - S
     - ``.ci/run`` on a clean clone with an empty HOME (``signoff run`` on both configurations, 34 minutes on 8 cores)
     - 39d51ad
   * - M
     - ``make model-records`` (model bench over 20 seeds a corner, s-curves, array)
     - c16af43
   * - R
     - ``make recalibration`` (20 seeds calibrated at the corner, measured 20 C away)
     - 491f7ea
   * - C
     - ``make crossings`` (shortest bench of each block at the crossings of the ranges, dispersion at ff_low_supply)
     - 491f7ea
   * - F
     - model bench on a copy with the feedback capacitor fault, seeds 1 and 2
     - c16af43
   * - P
     - ``make plots`` (pulse shapes, linearity, noise, trim transfer, seeds, s-curves)
     - 491f7ea
   * - L
     - ``make threshold-lines`` (trim search deck on the nominal channel at every corner, its own gains)
     - deac009

4.1 Front end
-------------

The front-end rows of run S are given in the following table. The margin is
the distance of the worst corner to the nearest limit.

================================  ============  =====  =======  ======  ======  ==================
Row                               Limit         tt     ss_cold  ff_hot  Margin  Source
================================  ============  =====  =======  ======  ======  ==================
ENC (e- rms)                      at most 160   132.8  138.8    129.2   21.2    schematic
ENC, stretch (e- rms)             at most 110   132.8  138.8    129.2   -28.8   schematic
Peaking time, 2000 e- (ns)        200 to 300    279.7  290.4    207.4   7.4     schematic
Charge gain (uV/e-)               at least 30   51.1   44.8     40.2    10.2    schematic
Nonlinearity to 4000 e- (%)       at most 3     0.62   0.53     1.30    1.70    schematic
================================  ============  =====  =======  ======  ======  ==================

The ENC is the integrated output noise of .noise, with the sensor's shot
noise, over the charge gain of a 2000 e- pulse in the same run. The leakage
mirror's output device of the CSA is its largest source (about 100 e-). The
stretch ENC of 110 e- is not met.

4.2 Threshold and calibration
-----------------------------

The rows of the threshold, the calibration and the whole channel in run S are
given in the following table. The dispersion is the rms over 20 mismatch
seeds of the charge that fires the calibrated channel, found by bisection on
pulses without noise. Every seed of a corner sees the same vt1 - vt2, as the
channels of an array do, set for 400 e- on the nominal channel (11.47, 10.01
and 9.28 mV at tt, ss_cold and ff_hot, run L). The model's rows come from the
model bench on the same seeds.

===========================================  ============  ======  =======  ======  ======  ==========
Row                                          Limit         tt      ss_cold  ff_hot  Margin  Source
===========================================  ============  ======  =======  ======  ======  ==========
Dispersion after calibration (e- rms)        at most 25    9.0     7.7      12.8    12.2    schematic
Offset before trim (e- rms)                  printed       101     116      127             schematic
Model dispersion, noise-free (e- rms)        printed       8.4     7.1      13.5            model
Model and transistors agree                  at most 1     0.19    0.20     0.22    0.78    model
Model dispersion with noise (e- rms)         printed       9.4     12.8     15.2            model
Model noise-hit rate at 400 e- (kHz)         printed       23.2    33.3     24.9            model
Whole channel, failed steps                  0             0       0        0               schematic
Calibration time (cycles of 2 MHz)           at most 128   121     121      121     7       schematic
Hits of a 600 e- pulse                       exactly 1     1       1        1               schematic
Hits of a 150 e- pulse                       0             0       0        0               schematic
===========================================  ============  ======  =======  ======  ======  ==========

The charge gain spreads by 1.4, 1.3 and 2.4 % rms over the seeds at tt,
ss_cold and ff_hot (run S), which at 400 e- is about 6, 5 and 9 e- rms and
adds in quadrature to the trim's residual. The agreement is the difference of
the model's and the transistors' noise-free dispersion over the larger of 25 %
of the transistors' figure and 3 e-. In the whole-channel run the controller
(Icarus, through d_cosim) calibrates the transistor channel after reset, and
the latched code is also checked against a slow reference search on a second
copy of the channel in the same deck.

4.3 Power, stability and start-up
---------------------------------

The rows of power, loop stability and start-up in run S are given in the
following table.

===========================================  ============  ======  =======  ======  ======  ==========
Row                                          Limit         tt      ss_cold  ff_hot  Margin  Source
===========================================  ============  ======  =======  ======  ======  ==========
Static power (uW)                            at most 25    17.3                     7.7     schematic
Static power, stretch (uW)                   at most 15    17.3                     -2.3    schematic
CSA phase margin, normal (deg)               at least 60   85.1    86.6     74.4    14.4    schematic
CSA phase margin, in reset (deg)             at least 60   79.3    72.9     81.7    12.9    schematic
CSA phase margin, tracking (deg)             at least 60   108.0   91.7     97.2    31.7    schematic
Discriminator loop phase margin (deg)        at least 60   59.2    78.8     55.9    -4.1    schematic
Bias start-up after the supply ramp (us)     at most 10    0.06    0.21     0.00    9.79    schematic
===========================================  ============  ======  =======  ======  ======  ==========

Power is specified at tt and 27 C. The stretch power of 15 uW is not met.

The discriminator's follower loop is opened at its gate node in its two rest
states, 17.6 mV below and above the trip point. Above it the loop gain stays
below 0 dB at every frequency at these corners, so the state below the trip
point sets the figure, with its unity crossing at 12.9 MHz at tt and 13.0 MHz
at ff_hot. The 60 deg row is the project's own and is not met at tt and
ff_hot. The loop is stable, and the whole channel calibrates and counts at
every corner (section 4.2).

4.4 Trim core
-------------

The drawn trim core measures 22,520 um2 (203 um by 111 um). Its own sign-off
in run S found no DRC error in KLayout and Magic and an LVS match of its
extracted netlist, and the rows of the following table.

===========================================  ============  ======  =======  ======  ======  ===============
Row                                          Limit         tt      ss_cold  ff_hot  Margin  Source
===========================================  ============  ======  =======  ======  ======  ===============
Backward steps over the 128 codes            0             0       0        0               extracted layout
===========================================  ============  ======  =======  ======  ======  ===============

4.5 Controller
--------------

The controller's rows in run S are given in the following table.

===========================================  ============  ==========  ==========
Row                                          Limit         Figure      Source
===========================================  ============  ==========  ==========
Self-checking bench, failures                0             0           Icarus
Outputs unknown after reset                  0             0           Icarus
Worst setup slack, slow and fast (ns)        at least 0    396.98      OpenROAD
Worst hold slack, slow and fast (ns)         at least 0    0.197       OpenROAD
DRC violations after detailed routing        0             0           OpenROAD
===========================================  ============  ==========  ==========

5. Calibration
==============

Calibration starts when rst_n is released and runs on the 2 MHz clock. The
sequence is given in the following table.

=============  ======  =========================================================
Phase          Cycles  Action
=============  ======  =========================================================
start          16      cal high and code 64, while the threshold step and the DAC settle (the two reset synchroniser cycles count here)
search         7 x 12  for each bit from the MSB: set it on trial, settle 4 cycles, take 8 samples of the synchronised hit, keep the bit on 5 or more hits (a 4-4 tie clears it)
latch          1       hold the code and drop cal
recover        20      hits stay disabled while the CSA settles from its reset and the shaper2 inputs are still held on the threshold lines
run                    done and hiten high, hits counted
=============  ======  =========================================================

The sequence takes 121 cycles (60.5 us), within the limit of 128. While cal is
high, both shaper2 inputs take vt1, so the discriminator sees only the
channel's own offset of shaper2, the followers and the discriminator (the
shaper1 offset is blocked by the coupling capacitors). A hit during the search
means that the offset would fire the channel at rest, and the trial bit is
kept, which raises the threshold. The half-step unit that is on during cal
makes the search stop on the code whose error lies within half a step of
zero.

6. Recalibration
================

The trim follows the offset of the temperature at which it was found. The
channel must be recalibrated through rst_n after a change of more than 20 C.
After a change of 20 C towards mid-range the dispersion of twenty seeds
calibrated at the corner was 10.1, 8.9 and 13.7 e- rms at tt, ss_cold and
ff_hot (run R, schematic with the trim core extracted), with the lines kept
at the corner's shared difference, against the limit of 25 e-.

7. Model
========

The Python model (loupe/model.py) predicts the threshold of a calibrated
channel from its blocks. For each corner and mismatch seed, the model bench
simulates the channel's blocks in one deck through the sign-off's own netlists
and takes from them the rest level at the discriminator input at 16 codes, the
level with the half-step unit on, the gain from the threshold lines, the
rising trip point at mid-code, a 2000 e- pulse and the output noise in normal
operation and during cal. It does not run the search on transistors. The
equations are the following.

- Pulse: a CR-RC2 shaper peaks at 2 e^-2 of q / Cf times its gain, at twice its
  time constant. The gain and peaking time come from the pulse.
- Trim: v(dp) - v(dn) = V0 + s_p ln(I_A) - s_n ln(I_B), where I_A and I_B are
  the fixed current of each follower plus the bit currents steered to it, and
  s_p and s_n are the two followers' own slopes (n Ut in weak inversion,
  larger in moderate inversion). V0, the slopes and the seven bit currents
  are fitted to the 16 levels, and the half-step unit to the level during
  cal. The fit reproduces all 128 codes within 0.015 LSB on a seed where all
  were simulated, against 0.27 LSB for a single common slope.
- Search: successive approximation from the MSB, where each bit is kept when
  at least 5 of 8 samples of the rest level plus Gaussian noise (the rms at
  the discriminator input during cal) lie above the trip point. Without noise
  a bit is kept when the level lies above it.
- Threshold: Q_th = (dV_t G_t + V_trip - V_rest(code)) / G, with dV_t the
  corner's shared vt1 - vt2, G_t the gain from the lines to the discriminator
  input and G the charge gain there. Every channel of a corner takes the same
  dV_t, the nominal channel's setting for 400 e- (run L), so the spread of G
  stays in the threshold.
- Noise: ENC is the integrated output noise over G. The series, parallel and
  1/f terms are fitted to the input-referred density between 30 kHz and
  10 MHz and weighted by the CR-RC2 indices.
- Noise-hit rate: f_n = sqrt(3) / (pi t_p) exp(-Q_th^2 / 2 ENC^2).
- Offset budget: the kit's threshold mismatch of each device of the offset
  path over the root of its area, referred to the discriminator input and
  added in quadrature.

The model's noise-free dispersion agrees with the transistors' at every corner
(section 4.2). Seed by seed in run S, its trim code equals the search's on
transistors in 56 of the 60 seeds and differs by one code in the other four,
and its charge gain follows the transistors' (correlation 0.999 or more over
the seeds of each corner). The model's threshold sits 28.4, 31.8 and 33.7 e-
below the transistors' on average at tt, ss_cold and ff_hot, because it takes
the static trip point while a pulse of 250 to 300 ns needs overdrive to fire
the discriminator. That offset is common to every channel and is taken up by
the global threshold. The fitted noise terms give 106 to 119 e- at tt (series
43 to 50, parallel 96 to 109, no 1/f term), below the integrated ENC of 129 to
140 e-, because the channel's weighting is not an ideal CR-RC2 and the CSA's
low-frequency noise lies below the fitting band. The offset budget of the
model gives 122, 140 and 152 e- at tt, ss_cold and ff_hot against 101, 116 and
127 e- over the seeds (run M).

The long records of run M (Model records, sections 1 and 2) are summarised in
the following table, and every figure in it comes from the model. The s-curves
scan each seed, calibrated with noise, in charge at thresholds of 300, 400 and
500 e-, with the corner's shared lines scaled for each threshold. The array
draws 10,000 channels from the spread of the 20 seeds and gives them all the
lines that set the nominal channel to 400 e-.

=========  ===================  ===========  ==============  ==============  ==================
Corner     S-curve width (e-)   Array (e-)   Array, noisy    Rate (kHz)      Array rate (MHz)
=========  ===================  ===========  ==============  ==============  ==================
tt         134.4                7.62         8.24            24.6            246
ss_cold    142.0                7.83         9.11            35.9            359
ff_hot     129.7                11.81        13.16           27.5            275
=========  ===================  ===========  ==============  ==============  ==================

The s-curve width equals the ENC, as it must with Gaussian noise at the
peak, and no channel of the array ends at either end of the trim range. At a
400 e- threshold, about three times the ENC, each channel sees 25 to 36 kHz
of noise hits, a rate that falls steeply as the threshold is raised. The
feedback capacitor fault (run F, section 6 of the design review) drops the
gain to 0.30 to 0.36 of its value and grows the trim step from about 18 to
about 61 e- and the ENC from 133 to 190 e- at tt. At the corner's shared
lines its threshold rises to about 1300 e- at tt, so photons below that
charge are lost.


8. Controller layout
====================

The controller is placed and routed by the kit's stock OpenROAD flow on the
sky130hd cells (flow/loupe_ctrl, ``make ctrl-flow`` or the ctrl_flow bench),
with synthesis through the read_slang front end of yosys. The die is 80 um
by 80 um with a 60 um by 60 um core, and holds 191 cells, of which 33 are
flip-flops, besides taps and fill. Every step times the slow (ss, 1.60 V,
100 C) and fast (ff, 1.95 V, -40 C) Liberty corners at 2 MHz with a 5 %
derate. The port budgets are 20 % of the period, and the longest path between
registers takes 4.5 ns at the slow corner.

9. Crossings of the ranges
==========================

The crossings of the ranges were run outside CI, each block's shortest bench
at each crossing (run C, schematic with the trim core extracted). Their main
figures are given in the following table.

=================  ======  ======  ============  =========  =======  ========  =============  ==============
Crossing           Supply  Temp.   Peaking (ns)  Gain       ENC      Power     Worst CSA PM   Disc. loop PM
=================  ======  ======  ============  =========  =======  ========  =============  ==============
ss, R C high       1.7 V   0 C     290.4         44.8       138.8    15.8 uW   72.9 deg       78.8 deg
ff, R C low        1.7 V   70 C    276.8         50.1       132.2    16.3 uW   82.2 deg       56.0 deg
ss, R C low        1.7 V   0 C     265.7         58.8       119.0    20.4 uW   73.9 deg       99.1 deg
ff, R C high       1.9 V   70 C    199.4         32.5       135.5    18.9 uW   78.6 deg       55.8 deg
=================  ======  ======  ============  =========  =======  ========  =============  ==============

The gain is in uV/e- and the ENC in e- rms. Every row of the specification is
met at every crossing but the peaking time with fast devices at 1.9 V, 70 C
and high R and C, which is 0.6 ns short of 200 ns. The discriminator loop
misses the project's own 60 deg with fast devices, as at ff_hot (section 4.3).
The CSA rise follows C_L / Cf, and C_L is gate oxide while Cf is MIM, so a
high MIM shortens the rise where every other time constant is short already.
The trim core stays monotonic at every crossing, with steps of 0.79 to 1.18
mV.

The dispersion after calibration was also run over the 20 seeds with fast
devices at 1.7 V and 70 C and low R and C, with that crossing's own shared
line difference (11.55 mV, run L). It is 24.4 e- rms against the limit of
25 e-, because the charge gain spreads by 4.6 % rms over the seeds there, and
the threshold follows it (correlation -0.96). The offset before trim is
103 e- rms.

10. Plots
=========

The plots below are made by ``make plots`` (run P) from the benches of the
sign-off, and each one names in its footnote the runs and commit that made
it.

.. image:: plots/pulse_shapes.png

Pulse shapes at the discriminator input for 150, 600, 2000 and 4000 e- at
each corner (schematic, trim core extracted). After 4000 e- the output
undershoots its baseline by 37.5 mV at tt, still falling at the end of the
2 us record, by 6.8 mV at ss_cold and by 27.5 mV at ff_hot, 1.1 us after the
charge. A pulse that follows within those microseconds sits on the
undershoot, which matters for the pile-up at high rates.

.. image:: plots/linearity.png

Peak against charge and its deviation from the straight line.

.. image:: plots/noise_density.png

Output noise density at the discriminator input.

.. image:: plots/trim_spread.png

Offset before trim and threshold after trim over the 20 seeds.

.. image:: plots/trim_transfer.png

Transfer of the drawn trim core over the 128 codes (extracted layout).

.. image:: plots/scurves.png

S-curves of the calibrated seeds at 400 e- (model).

.. image:: loupe_trim_layout.png

Layout of the trim core.

11. Not met
===========

The following are not met, each with its reason.

- ENC stretch of 110 e-: the channel gives 129 to 139 e-, most of it the
  shot noise of the CSA's leakage mirror, which takes the sensor's 1 nA.
- Power stretch of 15 uW: the channel takes 17.3 uW at tt.
- Discriminator loop phase margin of 60 deg, the project's own row: 59.2 deg
  at tt and 55.9 deg at ff_hot, 17.6 mV below the trip point (section 4.3).
  The loop is stable and the channel works at every corner, and no change to
  the circuit has been made.
- Peaking time at the crossing of fast devices, 1.9 V, 70 C and high R and C:
  199.4 ns against 200 ns (section 9).
- Peaking time over the mismatch seeds: 240 to 356 ns at tt, 262 to 380 ns at
  ss_cold and 184 to 217 ns at ff_hot (model bench, run S). The channel's own
  bias reference spreads every branch current by 14.9 % rms at tt, and the
  weak-inversion time constants follow it. The peaking row holds the nominal
  channel. A reference shared by a column of channels would remove the
  spread and is a change of the plan that is not made here.

The trim core's configuration ends SIGNOFF PASS and the channel's ends
SIGNOFF OPEN, because the discriminator loop's row is on the open list
(signoff/pending), where it keeps ``signoff run --release`` from passing.
Every row of the specification is met. The other items above are on the open
list or are stretch rows, which are printed and gate nothing.
