.. ----------------------------------------------------------------------------
.. loupe_trim_layout.rst
.. Drawn trim core, floorplan and results
.. ----------------------------------------------------------------------------

==========================
LOUPE trim core layout
==========================

1. Floorplan
============

The trim core (loupe_trim) is drawn by ``layout/loupe_trim.py`` with
klayout.db and written to ``build/gds/loupe_trim.gds`` by ``make layout``. It
measures about 203 um by 111 um. The 127 DAC units, the unit line diode
(xudiode, 100 fingers), the sense copy (xsense, 16 fingers), the half-step
unit (xhalf) and their dummies are all the same PMOS of 1 um by 8 um, placed
in one array whose vertical poly stripes form the unit gate line pg. The two
followers sit in a strip at the centre of the array, and two device rows
below it hold the NMOS mirror, the start-up devices, the switch drivers, the
reference, the fixed sources and the steering switches. The start-up MIM
capacitor lies at the right end of the NMOS row.

.. image:: loupe_trim_layout.png
   :width: 100%

The picture is made from the GDS by ``make layout-image``, which records the
commit of the layout script in the file's text chunk.

2. Unit array
=============

Each row holds eight islands of two units that share their vdd source, four
on either side of the follower strip, with an n-tap column between
neighbouring islands. Rows 1 to 16 carry the map below, and rows 0 and 17 are
dummies whose terminals are all tied to pg. Every bit is mirrored through the
centre of the array, so its centroid lies there. The map is given in the
following table, with the follower strip between columns 7 and 8 (6 to 0 are
DAC bits, h the half-step unit, D the diode, S the sense copy and x a dummy).

.. list-table::
   :header-rows: 1
   :widths: 4 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3

   * - Row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - 16
     - D
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 3
     - 4
     - 6
     - 5
     - 6
     - x
     - x
     - D
     - S
   * - 15
     - S
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 2
     - 4
     - 6
     - 5
     - 6
     - x
     - x
     - D
     - D
   * - 14
     - D
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 3
     - 4
     - 6
     - 5
     - 6
     - x
     - x
     - D
     - S
   * - 13
     - S
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 1
     - 4
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - D
   * - 12
     - D
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 3
     - 4
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - S
   * - 11
     - S
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 2
     - 4
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - D
   * - 10
     - D
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 3
     - 4
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - S
   * - 9
     - S
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - h
     - 4
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - D
   * - 8
     - D
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 4
     - 0
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - S
   * - 7
     - S
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 4
     - 3
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - D
   * - 6
     - D
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 4
     - 2
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - S
   * - 5
     - S
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 4
     - 3
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - D
   * - 4
     - D
     - D
     - D
     - D
     - 6
     - 5
     - 6
     - 4
     - 1
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - S
   * - 3
     - S
     - D
     - x
     - x
     - 6
     - 5
     - 6
     - 4
     - 3
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - D
   * - 2
     - D
     - D
     - x
     - x
     - 6
     - 5
     - 6
     - 4
     - 2
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - S
   * - 1
     - S
     - D
     - x
     - x
     - 6
     - 5
     - 6
     - 4
     - 3
     - 6
     - 5
     - 6
     - D
     - D
     - D
     - D

3. Followers and routing
========================

The followers (20 um by 2.5 um each, lvt) are drawn as two fingers each in
the order A B B A across the strip, every group in its own n-well tied to its
source by an n-tap. Their drains go to vss, and they sit on the centre
channel of the array.

Each row sends its terminals up on met1 into a channel of met2 tracks, one
per net, and nets that reach more than one channel meet on a vertical met3
line. The drains of bits 6, 5 and 4 fill whole or half columns and are joined
by met3 lines over the columns and met4 bars under the first active row, so
they take no track in the rows. The bit lines, the half-step line and the
outputs descend on met3 inside the follower strip to the switches, which are
placed under the strip. Every port is labelled on met2 or met3 in the top
cell, and the substrate has one tap net (vss).

4. Verification
===============

``signoff run signoff/loupe_trim.toml`` ends SIGNOFF PASS: zero DRC errors in
the kit's KLayout deck and in Magic's full rules, an LVS match of 188 devices
and 15 ports, and the row trim_monotonic on the extracted netlist (4.3 pF of
wiring, capacitance only). The trim_core bench loads the core with the
discriminator and the bias block as schematics and steps the code from 0 to
127 at cal = 0. Its figures at each corner, from the whole sign-off run at
commit 3f9e90d, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Backward steps
     - Range (mV)
     - Smallest step (mV)
     - Largest step (mV)
     - Half step (mV)
     - Follower headroom (mV)
   * - tt
     - 0
     - 118
     - 0.85
     - 1.07
     - 0.43
     - 579
   * - ss_cold
     - 0
     - 109
     - 0.79
     - 0.99
     - 0.40
     - 351
   * - ff_hot
     - 0
     - 130
     - 0.93
     - 1.18
     - 0.48
     - 833

The inputs sit at 0.75 V, near the shaper2 output level of the channel at
ss_cold, where the followers have the least headroom.

The planted layout fault (tests/faults/layout_switch_gates_swapped.patch)
names the two gate pads of every switch island the wrong way round. Every
bit then steers its current to the other follower, and trim_monotonic reports
127 backward steps at every corner.

5. Effect on the channel
========================

The channel configuration simulates the extracted core in every bench. The
netlist of the trim core held no estimated wire loads, so none were removed.
The follower outputs see the wiring and well capacitance of the drawn core
and, through the closed switches, the bit lines. The bit lines carry 15 fF
(bit 0) to 61 fF (bit 6) and the outputs about 36 fF each, of which the
follower wells make about 14 fF. With the first trim bias (50 nA from the
bias block) this load added about 70 ns to the peaking time at tt. The trim
bias is now 200 nA, which scales every current of the core and leaves the
range and steps in millivolts as they were, and the CSA load capacitor was
set with the core extracted. The pulse bench then gives 280, 290 and 207 ns
and 51.1, 44.8 and 40.2 uV/e- at tt, ss_cold and ff_hot (whole sign-off run
at commit 3f9e90d).
