* ------------------------------------------------------------------------------
* loupe_csa.spice
* Folded-cascode charge amplifier with Krummenacher reset
* ------------------------------------------------------------------------------
* Positive input charge moves out down by Q / Cf. The feedback network hangs on
* fb, which the channel ties to out, so the loop stability bench can break the
* loop there. ref is the output's own DC level, low-passed at 50 us, which
* shaper1 takes as its reference, so that leakage and offsets leave shaper1
* balanced. The bias block sinks 200 nA from ib.
*
* While rst = 1 (calibration) a switch ties in to out, because the supply ramp
* couples in far from its operating point and the 4 nA Krummenacher tail alone
* needs 15 us to pull it back. While track = 1 (hits disabled) ref follows out
* through a switch, so it starts from the settled output level.

.subckt loupe_csa vdd vss in out fb ref ib rst track

* ---------------------------------------------------------------- bias mirrors
xmpd  ib   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 200 nA into the fold-sink reference
xmp1  nd   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd  nd   nd   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 100 nA into the cascode and reference stacks
xmp2  cn   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3  kref ib   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4  cp   ndf  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* About 5 nA into the output-reference replica
xmp6  rr   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- Krummenacher tail
* The tail sets Rf and so the decay, which the peak follows, so the chain is
* sized for matching: 20 nA into a W = 1, L = 16 diode, and six such units in
* series (96 um2) for about 4 nA. Their gate takes about 15 us to charge after
* power-up, well inside the reset that calibration holds.
xmp5  kd   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkd  kd   kd   vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1  kt   kd   kt1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2  kt1  kd   kt2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3  kt2  kd   kt3 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4  kt3  kd   kt4 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5  kt4  kd   kt5 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt6  kt5  kd   vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- sink gate filter
* The fold sink copies its reference current 17.5 times over, noise included,
* so its gate is low-passed at about 80 kHz by eight long triode devices (about
* 3 MOhm, low threshold so that they stay on at ss and 0 C) into 0.7 pF. A
* lower corner would slow the settling after reset.
xmf1  nd   vdd  nf1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf2  nf1  vdd  nf2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf3  nf2  vdd  nf3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf4  nf3  vdd  nf4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf5  nf4  vdd  nf5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf6  nf5  vdd  nf6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf7  nf6  vdd  nf7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf8  nf7  vdd  ndf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfc  vss  ndf  vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ---------------------------------------------------------------- cascode gates
* A standard and a low-threshold diode put the fold node near 0.5 V, above the
* sink's Vdsat
xmc1  cn   cn   cn2 cn2 sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc2  cn2  cn2  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* A long diode sets vcp so the output source keeps about 0.2 V
xmc3  cp   cp   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- Krummenacher reference
* Output level of the loop, filtered below the shaping band
xmr1  kref kref rf2 rf2 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2  rf2  rf2  vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrc  vss  kref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---------------------------------------------------------------- amplifier
* Input device in weak inversion at 3.5 uA, gate area near the sensor capacitance
xmin  fold in   vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=4.35 pd=29.2 ps=36.5
* Fold sink 4 uA, long and strong so its noise stays under the input device's
xmsk  fold ndf  vss vss sky130_fd_pr__nfet_01v8 w=8.75 l=8 nf=1 ad=2.54 as=2.54 pd=18.1 ps=18.1
xmcn  out  cn   fold vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp  out  cp   src vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Output branch 0.25 uA
xmsrc src  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* ---------------------------------------------------------------- feedback
* Cf 3.9 fF MIM, 40 uV/e- at the output
xcf   in   fb   sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
* Krummenacher pair, small so that the output node stays light. Rf = 2 / gm,
* about 50 MOhm with a 4 nA tail, so Rf Cf = 200 ns: the long CR raises the
* CR-RC2 peak factor to 0.4 at 250 ns peaking
xmk1  kp   fb   kt   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk2  in   kref kt   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Leakage path: the out side current is sourced back into in through a 2 us
* low-pass (diode impedance and xmkc), so the pulse sees only the pair
xmk3  kp   kp   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk4  in   kp   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The low-pass capacitor goes to ground, so kp starts low on power-up and
* xmk3 charges it at full strength. The current xmk4 floods into the input
* meanwhile is taken by the reset switch. Referred to vdd, kp started above
* its level and came down on the 2 nA of xmk1 alone, in about 15 us.
xmkc  vss  kp   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- reset switch
xrsn  in   rst  out  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsp  in   rstb out  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The Krummenacher reference joins them, so the pair rests balanced during
* reset and the leakage low-pass starts at its operating point
xrkn  kref rst  out  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrkp  kref rstb out  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrip  rstb rst  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin  rstb rst  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- output reference
* Weak-inversion resistor at the replica's gate voltage, W/L scaled to about
* 0.25 nA equivalent, R = Ut / I near 100 MOhm into 0.5 pF
xrrd  rr   rr   out  vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr   ref  rr   out  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrc   vss  ref  vss  vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* The track switch reaches the 0.5 pF through an always-on long device of
* about 0.4 MOhm, so the capacitor does not load the amplifier output while it
* tracks. Switched straight onto out it slowed the loop until it rang, and the
* release kicked out by 0.7 V at ff, 70 C. The long device sits on the ref
* side, where its own gate capacitance is off the output once the switch opens.
xtsn  trk  track out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsp  trk  trackb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtr   trk  vdd  ref  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtip  trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin  trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- wire
cw1 in   0 5f
cw2 out  0 3f
cw3 fold 0 3f
cw4 ref  0 2f

.ends loupe_csa
