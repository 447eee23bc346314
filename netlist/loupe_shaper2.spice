* ------------------------------------------------------------------------------
* loupe_shaper2.spice
* Second shaper stage with threshold entry and hold switches
* ------------------------------------------------------------------------------
* The inputs are AC coupled from shaper1. Their DC levels come from the
* threshold lines through active resistors, so the threshold is the gain times
* vt1 - vt2 (the n side always takes vt1, the p side vt2, or vt1 while cal = 1).
* While hold = 1 switches tie the inputs straight to those lines, so the
* threshold is set without waiting for the coupling time constant. The bias
* block sinks 200 nA from ib.

.subckt loupe_shaper2 vdd vss inp inn vt1 vt2 cal hold ib outp outn

* ---------------------------------------------------------------- bias
* 200 nA from the bias block, four copies into the 800 nA tail
xmpd  ib   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1  tail ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2  tail ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3  tail ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4  tail ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* About 20 nA into each resistor replica
xmra  ra   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrb  rb   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- coupling
* 600 fF MIM against about 100 fF of pair gate, so 85 % of the signal reaches it
xcca  inp  ga   sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xccb  inn  gb   sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* ---------------------------------------------------------------- active resistors
* Weak inversion at the replica's gate voltage, scaled by W/L to about 1 nA
* equivalent, R = Ut / I near 25 MOhm and a coupling time constant near 15 us.
* A short device keeps its channel capacitance off the coupled node.
xrda  ra   ra   vt2  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdb  rb   rb   vt1  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xraa  ga   ra   vt2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrab  gb   rb   vt1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- hold switches
* Minimum transmission gates, so the charge left on the 600 fF at release is small
xi1   calb cal  vdd  vdd  vss  loupe_shaper2_inv
xi2   holdb hold vdd vdd  vss  loupe_shaper2_inv
xn1   s1b  cal  hold vdd  vss  loupe_shaper2_nand
xn2   s2b  calb hold vdd  vss  loupe_shaper2_nand
xi3   s1   s1b  vdd  vdd  vss  loupe_shaper2_inv
xi4   s2   s2b  vdd  vdd  vss  loupe_shaper2_inv
xsa1  ga   vt1  s1   s1b  vdd vss loupe_shaper2_tg
xsa2  ga   vt2  s2   s2b  vdd vss loupe_shaper2_tg
xsb1  gb   vt1  hold holdb vdd vss loupe_shaper2_tg

* ---------------------------------------------------------------- pair
* Low-threshold PMOS, because a standard-threshold pair at the 0.8 V threshold
* lines leaves the tail in triode. 40 um2 for 1.7 mV per device (A_VT
* 10.9 mV um), W/L = 10 for weak inversion at 400 nA. ga up turns xma down, so
* outp (on the xmb side) rises with inp - inn.
xma   outn ga   tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2
xmb   outp gb   tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2

* ---------------------------------------------------------------- loads
* Two low-threshold PMOS diodes per side to vss, each in its own n-well with
* the bulk on its source and the gate on its lower terminal. With the pair,
* 49 um2 each gives about 5.3 mV rms of offset at the discriminator input.
* W/L = 25 at 400 nA puts the stack near 0.95 V at ss, 1.7 V, 0 C, where the
* PMOS followers and the DAC of the trim keep about 0.2 V of headroom, and
* keeps each diode above 5 Ut at ff, 1.9 V, 70 C, where the gain holds.
xlp1  lp1  lp1  outp outp sky130_fd_pr__pfet_01v8_lvt w=35 l=1.4 nf=8 ad=4.57 as=5.08 pd=39.9 ps=44.8
xlp2  vss  vss  lp1  lp1  sky130_fd_pr__pfet_01v8_lvt w=35 l=1.4 nf=8 ad=4.57 as=5.08 pd=39.9 ps=44.8
xln1  ln1  ln1  outn outn sky130_fd_pr__pfet_01v8_lvt w=35 l=1.4 nf=8 ad=4.57 as=5.08 pd=39.9 ps=44.8
xln2  vss  vss  ln1  ln1  sky130_fd_pr__pfet_01v8_lvt w=35 l=1.4 nf=8 ad=4.57 as=5.08 pd=39.9 ps=44.8

* ---------------------------------------------------------------- wire
cw1 outp 0 3f
cw2 outn 0 3f
cw3 ga   0 2f
cw4 gb   0 2f

.ends loupe_shaper2

* ---------------------------------------------------------------- switch logic
.subckt loupe_shaper2_inv y a vdd nw vss
xp  y  a  vdd nw  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn  y  a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends loupe_shaper2_inv

.subckt loupe_shaper2_nand y a b vdd vss
xpa y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna y  a  nm  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb nm b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends loupe_shaper2_nand

.subckt loupe_shaper2_tg a b on onb vdd vss
xn  a  on  b  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp  a  onb b  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends loupe_shaper2_tg
