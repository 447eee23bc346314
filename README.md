# LOUPE

LOUPE is a self-calibrating photon-counting pixel channel for a medical X-ray imaging chip, on SKY130 at
1.8 V (1.7 to 1.9 V, 0 to 70 C). It takes the charge of a hybrid-bonded sensor pixel and gives one hit
pulse per photon above a global threshold, for charges up to 4000 e-. A larger charge can give more than
one hit for one photon. After reset, a small controller nulls the channel's own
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
`rtl/` with its OpenROAD flow settings in `flow/loupe_ctrl/`, the benches are plain ngspice decks in
`benches/`, and the measurement code and the channel model are the Python package `loupe/`. The trim
core (the DAC unit array with its two followers, common-centroid) is drawn by `layout/loupe_trim.py`
with klayout.db, and every channel bench simulates its extracted netlist. The datasheet is
`doc/datasheet.rst`. Beside it, `doc/` holds the design review, the design notes, the drawn core, and
the records made outside CI: the crossings of the ranges, the recalibration after a temperature
change, and the model's s-curves and 10,000-channel array.

## Results

The table gives the figures of the whole sign-off run at commit 39d51ad (`signoff run` on
`signoff/loupe.toml` and `signoff/loupe_trim.toml`, run by `.ci/run` on a clean clone with an empty
HOME, in 34 minutes on 8 cores). They come from the schematic with junction areas and estimated wire
loads, with the trim core extracted from its layout, except the model's rows, which come from the
Python model fed by block simulations of the same seeds. The limits are the specification's, but for
the discriminator loop's, which is the project's own. Every seed of a corner sees one vt1 - vt2, the
nominal channel's 400 e- setting at that corner (`benches/threshold_lines.toml`, from
`make threshold-lines`), as the channels of an array do.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ENC, 250 ns, 100 fF and 1 nA sensor | at most 160 e- (stretch 110) | 132.8 | 138.8 | 129.2 | met (stretch not met) |
| Peaking time, 2000 e- | 200 to 300 ns | 279.7 | 290.4 | 207.4 | met |
| Charge gain at the discriminator input | at least 30 uV/e- | 51.1 | 44.8 | 40.2 | met |
| Nonlinearity up to 4000 e- | at most 3 % | 0.62 | 0.53 | 1.30 | met |
| Dispersion after calibration, 20 seeds, e- rms | at most 25 e- | 9.0 | 7.7 | 12.8 | met |
| Model: dispersion after calibration, noise-free | printed | 8.4 | 7.1 | 13.5 | model |
| Model agrees with transistors (goal) | at most 1 | 0.19 | 0.20 | 0.22 | met |
| Model: dispersion with noise | printed | 9.4 | 12.8 | 15.2 | model |
| Model: noise-hit rate at 400 e-, kHz | printed | 23.2 | 33.3 | 24.9 | model |
| Offset before trim, 20 seeds, e- rms | printed | 101 | 116 | 127 | printed |
| Whole channel with controller, failed steps | 0 | 0 | 0 | 0 | met |
| Calibration time | at most 128 cycles | 121 | 121 | 121 | met |
| Hits for 600 e- / 150 e- above 400 e- | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | met |
| Static power | at most 25 uW (stretch 15) | 17.3 |  |  | met (stretch not met) |
| CSA phase margin: normal, in reset, tracking | at least 60 deg | 85 / 79 / 108 | 87 / 73 / 92 | 74 / 82 / 97 | met |
| Discriminator loop phase margin, below the trip point | at least 60 deg | 59.2 | 78.8 | 55.9 | not met (open) |
| Bias start-up | at most 10 us | 0.06 | 0.21 | 0.00 | met |
| Trim core: backward steps of 128 codes (extracted) | 0 | 0 | 0 | 0 | met, DRC and LVS clean |
| Controller bench, failures and unknown outputs | 0 | 0 / 0 |  |  | met (Icarus) |
| Controller flow: setup / hold slack, route violations | at least 0 ns, 0 | 397.0 / 0.197 ns, 0 |  |  | met (OpenROAD) |

`signoff/loupe_trim.toml` ends `SIGNOFF PASS` and `signoff/loupe.toml` ends `SIGNOFF OPEN`, because the
discriminator loop's margin row misses and is on the open list. The four planted faults are caught: the
bias start-up pull-up with its gate on vdd (start-up row), the CSA feedback capacitor drawn at twice
its side (gain row; on seeds 1 and 2 it drops the model's gain to about 0.3 of its value, so the shared
lines put its threshold near 1300 e- at tt, model bench on a copy with the fault at commit c16af43),
the trim core's switch gates swapped in the layout (monotonicity row) and the controller keeping a
trial bit on a 4-4 tie (controller bench). Every row of the specification is met, but the open row
keeps `signoff run --release` from passing; the release run was not made. The stretch rows for ENC (110
e-) and power (15 uW) are not met. The channel must be recalibrated through rst_n after a temperature
change of more than 20 C; after a 20 C change the dispersion is 10.1, 8.9 and 13.7 e- rms at tt,
ss_cold and ff_hot (`make recalibration` at commit 491f7ea).

Three items stay on the open list, `signoff/pending`, which CI prints. The discriminator's follower
loop, opened 17.6 mV below its trip point, has 59.2 deg of phase margin at tt and 55.9 deg at ff_hot
(55.8 and 56.0 deg at the crossings with fast devices) against the project's own 60 deg row; it is
stable, and the whole channel calibrates and counts at every corner. Of the crossings of the ranges
that `make crossings` ran outside CI at commit 491f7ea, one misses a row of the specification: the
peaking time is 199.4 ns with fast devices at 1.9 V and 70 C and high R and C, where the oxide load of
the CSA against its MIM feedback capacitor shortens the rise. At fast devices, 1.7 V and 70 C with low
R and C, where the charge gain spreads by 4.6 % rms over the seeds, the dispersion is 24.4 e- rms
against the limit of 25 e- (same run). And over the mismatch seeds the peaking time spans 240 to 356 ns
at tt, because the channel's own bias reference spreads every branch current by 14.9 % rms and the
weak-inversion time constants follow it; the peaking row holds the nominal channel.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked
limits in `signoff/loupe.limits.toml` (the channel) and `signoff/loupe_trim.limits.toml` (the drawn
trim core). Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that every failure is on the pending list.

## Set-up

The tools are the ones on this machine: ngspice with d_cosim and Icarus, KLayout with the klayout
module of `$PYTHON_EXE`, Magic and netgen, yosys and OpenROAD with the flow scripts under
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib and pytest.
Two commands do the set-up and run:

| Command | What it does |
|---|---|
| `make calibrate` | installs the Python packages, builds the controller image and the trim core's GDS, and runs the main job: the whole channel from power-up through calibration to the 600 e- and 150 e- pulses at the typical corner, printing its progress |
| `make test` | installs the Python packages and runs the tests (`python3 -m pytest -q tests`) |

`make signoff` runs both sign-offs, as CI does in `.ci/run`. `make ctrl-flow` runs the controller's
OpenROAD flow alone. `make crossings`, `make recalibration` and `make model-records` run the longer
records outside CI and write them into `doc/`, and `make plots` makes the datasheet's plots in
`doc/plots/`. `make threshold-lines` writes `benches/threshold_lines.toml`, each corner's shared
vt1 - vt2 for 400 e- from the nominal channel, which the trim search and the model read; it must be
run again after a change to the channel or its corners.
