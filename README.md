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
        Cf 3.9 fF        NMOS pair      MIM  PMOS pair   2 PMOS     OTA +   |
        Krummenacher     2 PMOS diodes       2 PMOS      followers  current |
        reset            (x -2.7)            diodes (x -2) + 7b DAC comp.   |
                                                                            | comp
 clk, rst_n ----------------------------------------[CTRL: SAR, 8-sample majority]
 [BIAS: beta-multiplier reference with start-up] -> one current for every block
```

The blocks are hand-written ngspice subcircuits in `netlist/`, the controller is SystemVerilog in
`rtl/`, the benches are plain ngspice decks in `benches/`, and the measurement code is the Python
package `loupe/`. The design is described in `doc/`: the review of the plan in
`doc/design_review.rst`, the failures met on the way in `doc/design_notes.rst` and the
drawn trim core, with its own sign-off, in `doc/loupe_trim_layout.rst`.

## Results

The table gives the figures of the last whole sign-off run (`signoff run signoff/loupe.toml`, run by
`.ci/run` on a clean clone before the last commit), all from the schematic with junction areas and
estimated wire loads, from before the trim core was drawn. The limits are the specification's.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| ENC, 250 ns, 100 fF and 1 nA sensor | at most 160 e- | 156.2 e- | ff_hot (128.4 at best) | met |
| Peaking time, 2000 e- | 200 to 300 ns | 338.8 ns | ss_cold (201.2 at ff_hot) | not met |
| Charge gain at the discriminator input | at least 30 uV/e- | 48.7 uV/e- | ss_cold (59.2 at tt) | met |
| Nonlinearity up to 4000 e- | at most 3 % | 8.2 % | ff_hot (3.4 at best) | not met |
| Dispersion after calibration, tt / ss_cold / ff_hot | at most 25 e- | 51.5 / 69.8 / 34.5 e- | 20 mismatch samples each | not met |
| Whole channel with controller, failed steps | 0 | 0 | every corner | met |
| Calibration time | at most 128 cycles | 121 cycles | every corner | met |
| Hits for 600 e- / 150 e- above 400 e- | 1 / 0 | 1 / 0 | every corner | met |
| Static power | at most 25 uW | 11.7 uW | tt | met (stretch 15 uW met) |
| CSA phase margin | at least 60 deg | 67.3 deg | ff_hot | met |
| Bias start-up | at most 10 us | 0.18 us | ss_cold | met |
| Controller bench, failures and unknown outputs | 0 | 0 / 0 | Icarus | met |
| Controller flow, slack and routing | see limits | not built | | open |
| Model rows and agreement goals | see limits | not built | | open |

Rows that are not met are listed, with their figure and reason, in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked
limits in `signoff/loupe.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that every failure is on the pending list.

## Set-up

The tools are the ones on this machine: ngspice with d_cosim and Icarus, the SKY130 kit under
`$PDK_ROOT`, and Python 3 with numpy, scipy and pytest. The commands below do the set-up and run:

| Command | What it does |
|---|---|
| `make calibrate` | installs the Python packages, builds the controller image and runs the main job: the whole channel from power-up through calibration to the 600 e- and 150 e- pulses at the typical corner |
| `make test` | installs the Python packages and runs the measurement tests (`python3 -m pytest -q tests`) |
| `make layout` | writes the trim core's GDS with the klayout module of `$PYTHON_EXE`, which the sign-off and the channel benches need |

`make signoff` runs the whole sign-off, as CI does in `.ci/run`.
