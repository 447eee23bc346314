* ------------------------------------------------------------------------------
* loupe_csa.spice
* Folded-cascode charge amplifier with PMOS Krummenacher reset
* ------------------------------------------------------------------------------
* Positive input charge moves out down by Q / Cf. The feedback network hangs on
* fb, which the channel ties to out, so the loop benches can break the loop
* there. ref is the output's own DC level, low-passed at 50 us, which shaper1
* takes as its reference. The bias block sinks 200 nA from ib.
*
* The closed-loop rise, tau_r = C_L C_in / (gm Cf), is the first shaping pole.
* C_in is mostly the fixed sensor capacitance and C_L is gate oxide, so tau_r
* falls where the MIM Cf is high, against every other time constant.
*
* While rst = 1 (calibration) a switch ties in to out. While track = 1 (hits
* disabled) ref follows out.

.subckt loupe_csa vdd vss in out fb ref ib rst track

* ---------------------------------------------------------------- bias mirrors
xmpd  ib   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 200 nA into the fold-sink reference
xmp1  nd   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd  nd   nd   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 100 nA into the cascode and reference stacks
xmp2  cn   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3  krd  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4  cp   ndf  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* About 5 nA into the output-reference replica
xmp6  rr   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- Krummenacher tail
* The tail sets Rf and so the decay: 20 nA through an NMOS and a PMOS diode of
* 0.42 x 8, and eight PMOS units of the same size in series for about 2.6 nA.
* Small units keep the gate line light, so the tail is up a few us after
* power-up. The 20 nA comes from ten copies of the ib diode in series, so the
* ratio holds over the corners, which a device of another width does not.
xmp5a kp1  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5b kp2  ib   kp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5c kp3  ib   kp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5d kp4  ib   kp3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5e kp5  ib   kp4 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5f kp6  ib   kp5 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5g kp7  ib   kp6 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5h kp8  ib   kp7 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5i kp9  ib   kp8 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5j kd   ib   kp9 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkd  kd   kd   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkm  kpd  kd   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkp  kpd  kpd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt1  kt1  kpd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2  kt2  kpd  kt1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt3  kt3  kpd  kt2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt4  kt4  kpd  kt3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt5  kt5  kpd  kt4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt6  kt6  kpd  kt5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt7  kt7  kpd  kt6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt8  kt   kpd  kt7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- sink gate filter
* The fold sink copies its reference current about 25 times over, noise
* included, so its gate is low-passed at about 80 kHz by eight long triode
* devices (about 3 MOhm, low threshold so that they stay on at ss and 0 C)
* into 0.7 pF.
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
* Two low-threshold diodes near the input level, filtered below the shaping band
* by four long triode devices (above 1 MOhm at ff, 70 C) into the gate
* capacitor, because the reference side of the pair turns any noise on kref
* into input current.
xmr1  krd  krd  rf2 rf2 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2  rf2  rf2  vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrf1 krd  vdd  kr1  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrf2 kr1  vdd  kr2  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrf3 kr2  vdd  kr3  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrf4 kr3  vdd  kref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrc  vss  kref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---------------------------------------------------------------- amplifier
* Input device near weak inversion at about 4.5 uA
xmin  fold in   vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=4.35 pd=29.2 ps=36.5
* Fold sink about 4.8 uA, long so that its gm, and with it its noise, stays
* well under the input device's; it keeps about 0.2 V above its Vdsat
xmsk  fold ndf  vss vss sky130_fd_pr__nfet_01v8 w=8.75 l=16 nf=1 ad=2.54 as=2.54 pd=18.1 ps=18.1
xmcn  out  cn   fold vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp  out  cp   src vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Output branch 0.2 uA, one copy of the ib diode. Its noise adds to the input
* device's, and the fold pole it sets stays far above the loop's unity gain,
* even in reset.
xms1  src  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C_L on gate oxide, inverted at the output level. Its ratio to the small Cf
* varies less over corners than a MIM ratio, because the perimeter share of a
* 10 fF MIM moves by +22 / -19 % against +14 / -13 % for a large one.
xcl   vss  out  vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4.6 nf=1 ad=1.02 as=1.02 pd=7.6 ps=7.6

* ---------------------------------------------------------------- feedback
* Cf 10 fF MIM, 16 uV/e- at the output
xcf   in   fb   sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
* PMOS Krummenacher pair, small so that the output node stays light. The
* reference side sources into the input, the output side feeds the leakage
* mirror. Rf = 4 n Ut / I_K, about 45 MOhm with a 4 nA tail.
xmk1  kn   fb   kt   kt  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk2  in   kref kt   kt  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Leakage mirror: the output-side current is sunk from in through a 2 us
* low-pass (diode impedance and xmkc), so the pulse sees only the pair and
* the mirror carries the leakage
xmk3  kn   kn   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk4  in   kn   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The capacitor goes to vdd, so kn starts high at power-up and the diode pulls
* it down to its level in a few us. Tied to vss it started low and the tail
* current needed 30 us to charge it.
xmkc  kn   vdd  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* ---------------------------------------------------------------- reset switch
* The switches reach the output through fb, like the rest of the feedback, so
* that the loop benches break every feedback path at one node
xrsn  in   rst  fb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsp  in   rstb fb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The Krummenacher reference is not tied to them: in reset the output sits at
* the input level, and kref pulled there recovered through its filter for
* 20 us after the release at ss, 0 C
* In reset the loop runs at unity feedback, so a 600 fF gate capacitor joins
* the output to keep its unity gain near 11 MHz, well below the fold pole
xrcn  rcap rst  out  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrcp  rcap rstb out  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrcc  vss  rcap vss  vss sky130_fd_pr__nfet_01v8_lvt w=9 l=9 nf=1 ad=2.61 as=2.61 pd=18.6 ps=18.6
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
* tracks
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
cw5 kt   0 2f
cw6 kn   0 2f

.ends loupe_csa
