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
`doc/design_review.rst` and the failures met on the way in `doc/design_notes.rst`.

## Results

The table gives the figures of the last whole sign-off run (`signoff run signoff/loupe.toml`), all
from the schematic with junction areas and estimated wire loads; no block is drawn yet. The limits are
the specification's.

RESULTS_TABLE

Rows that are not met are listed, with their figure and reason, in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked
limits in `signoff/loupe.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that every failure is on the pending list.

## Set-up

The tools are the ones on this machine: ngspice with d_cosim and Icarus, the SKY130 kit under
`$PDK_ROOT`, and Python 3 with numpy, scipy and pytest. Two commands do the set-up and run:

| Command | What it does |
|---|---|
| `make calibrate` | installs the Python packages, builds the controller image and runs the main job: the whole channel from power-up through calibration to the 600 e- and 150 e- pulses at the typical corner |
| `make test` | installs the Python packages and runs the measurement tests (`python3 -m pytest -q tests`) |

`make signoff` runs the whole sign-off, as CI does in `.ci/run`.
