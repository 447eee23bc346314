# LOUPE

LOUPE is a self-calibrating photon-counting pixel channel for a medical X-ray imaging chip, on SKY130 at
1.8 V (1.7 to 1.9 V, 0 to 70 C). It takes the charge of a hybrid-bonded sensor pixel and gives one hit
pulse per photon above a global threshold. After reset, a small controller nulls the channel's own
threshold offset with a 7-bit trim of two source followers, so a large array can share one global
threshold pair (vt1, vt2).

```
 sensor 100 fF, 1 nA          vt1 vt2 (global)          code[6:0]   cal   hiten
     |                            |   |                      |        |      |
 in -+--[CSA]--csa_out--[SHAPER1]====[Cc]==[SHAPER2]====[TRIM]====[DISC]--+--[AND]-- hit
        Cf 10 fF MIM     NMOS pair      MIM  PMOS pair   2 PMOS     OTA +   |
        PMOS Krumm-      2 PMOS diodes  0.6p 2 PMOS      followers  current |
        enacher reset    (x -2.8)            diodes (x -2) + 7b DAC comp.   |
        rise = 1st pole  2nd pole            fast        drawn core         | comp
 clk, rst_n ----------------------------------------[CTRL: SAR, 8-sample majority]
 [BIAS: beta-multiplier reference with start-up] -> one current for every block
```

The blocks are hand-written ngspice subcircuits in `netlist/`, the controller is SystemVerilog in
`rtl/`, the benches are plain ngspice decks in `benches/`, and the measurement code is the Python
package `loupe/`. The trim core (the DAC unit array with its two followers, common-centroid) is drawn
by `layout/loupe_trim.py` with klayout.db, and every channel bench simulates its extracted netlist.
The design is described in `doc/`: the review of the plan and of the first cut in
`doc/design_review.rst`, the failures met on the way in `doc/design_notes.rst`, the drawn core in
`doc/loupe_trim_layout.rst`, and the runs outside CI in `doc/crossings.rst` and
`doc/recalibration.rst`.

## Results

The table gives the figures of the whole sign-off run at commit 3f9e90d (`signoff run` on
`signoff/loupe.toml` and `signoff/loupe_trim.toml`, run by `.ci/run` on a clean clone with an empty
HOME, in 32 minutes on 8 cores against an aim of 30, most of it the 60 trim searches). They come from
the schematic with junction areas and estimated wire loads, with the trim core extracted from its
layout. The limits are the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ENC, 250 ns, 100 fF and 1 nA sensor | at most 160 e- (stretch 110) | 132.8 | 138.8 | 129.2 | met (stretch not met) |
| Peaking time, 2000 e- | 200 to 300 ns | 279.7 | 290.4 | 207.4 | met |
| Charge gain at the discriminator input | at least 30 uV/e- | 51.1 | 44.8 | 40.2 | met |
| Nonlinearity up to 4000 e- | at most 3 % | 0.62 | 0.53 | 1.30 | met |
| Dispersion after calibration, 20 seeds | at most 25 e- | 5.5 | 6.3 | 8.6 | met |
| Offset before trim, 20 seeds (printed) | none | 101 | 116 | 127 | e- rms |
| Whole channel with controller, failed steps | 0 | 0 | 0 | 0 | met |
| Calibration time | at most 128 cycles | 121 | 121 | 121 | met |
| Hits for 600 e- / 150 e- above 400 e- | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | met |
| Static power | at most 25 uW (stretch 15) | 17.3 | | | met (stretch not met) |
| CSA phase margin: normal, in reset, tracking | at least 60 deg | 85 / 79 / 108 | 87 / 73 / 92 | 74 / 82 / 97 | met |
| Discriminator loop phase margin | at least 60 deg | 78 | 180 | 76 | met |
| Bias start-up | at most 10 us | 0.06 | 0.21 | 0 | met |
| Trim core: backward steps of 128 codes (extracted) | 0 | 0 | 0 | 0 | met, DRC and LVS clean |
| Controller bench, failures and unknown outputs | 0 | 0 / 0 | | | met (Icarus) |
| Controller flow, slack and routing | see limits | | | | not built |
| Model rows and agreement goals | see limits | | | | not built |

Both sign-offs end `SIGNOFF OPEN`: every failure is on the pending list, and only the controller's
OpenROAD flow rows and the model's agreement goals are open. These rows keep `signoff run --release`
from passing. The four planted faults of the specification are three so far: the bias start-up
pull-up with its gate on vdd (caught by the start-up row), the CSA feedback capacitor drawn at twice
its side (the gain row, a figure of the model) and the trim core's switch gates swapped in the layout
(the monotonicity row); the controller fault is not built yet. The channel must be recalibrated
through rst_n after a temperature change of more than 20 C. After a 20 C change the dispersion is
7.0, 8.9 and 8.2 e- rms at tt, ss_cold and ff_hot (`doc/recalibration.rst`). Of the
crossings of the ranges that `make crossings` ran outside CI (`doc/crossings.rst`), one misses a row:
the peaking time is 199.4 ns with fast devices at 1.9 V and 70 C and high R and C, where the oxide
load of the CSA against its MIM feedback capacitor shortens the rise. It is listed among the open
items.

Rows that are not met and parts that are not built are listed, with their figure and reason, in
`signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked
limits in `signoff/loupe.limits.toml` (the channel) and `signoff/loupe_trim.limits.toml` (the drawn
trim core). Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that every failure is on the pending list.

## Set-up

The tools are the ones on this machine: ngspice with d_cosim and Icarus, KLayout with the klayout
module of `$PYTHON_EXE`, Magic and netgen, the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy,
scipy and pytest. Two commands do the set-up and run:

| Command | What it does |
|---|---|
| `make calibrate` | installs the Python packages, builds the controller image and the trim core's GDS, and runs the main job: the whole channel from power-up through calibration to the 600 e- and 150 e- pulses at the typical corner, printing its progress |
| `make test` | installs the Python packages and runs the measurement tests (`python3 -m pytest -q tests`) |

`make signoff` runs both sign-offs, as CI does in `.ci/run`. `make crossings` and `make
recalibration` run the longer records outside CI and write their results into `doc/`.
