* ------------------------------------------------------------------------------
* loupe_shaper2.spice
* Second shaper stage with threshold entry and hold switches
* ------------------------------------------------------------------------------
* The inputs are AC coupled from shaper1. Their DC levels come from the
* threshold lines through active resistors, so the threshold is the gain times
* vt1 - vt2 (the n side always takes vt1, the p side vt2, or vt1 while cal = 1).
* While hold = 1 switches tie the inputs straight to those lines, so the
* threshold is set without waiting for the coupling time constant. The bias
* block sinks 50 nA from ib.

.subckt loupe_shaper2 vdd vss inp inn vt1 vt2 cal hold ib outp outn

* ---------------------------------------------------------------- bias
xmpd  ib   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1  tail ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2  tail ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* About 5 nA into each resistor replica
xmra  ra   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrb  rb   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- coupling
* 100 fF MIM, large against the 10 fF of the pair gate
xcca  inp  ga   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccb  inn  gb   sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ---------------------------------------------------------------- active resistors
* Weak inversion at the replica's gate voltage, scaled by W/L to about 0.25 nA
* equivalent, R = Ut / I near 100 MOhm and a 10 us coupling time constant. A
* short device keeps its channel capacitance off the coupled node.
xrda  ra   ra   vt2  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdb  rb   rb   vt1  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xraa  ga   ra   vt2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrab  gb   rb   vt1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- hold switches
* Minimum transmission gates, so the charge left on the 100 fF at release is small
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
* ga up turns xma down, so outp (on the xmb side) rises with inp - inn
xma   outn ga   tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb   outp gb   tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- loads
* Two PMOS diodes per side, each in its own n-well with the bulk on its
* source. Pair and loads share the PMOS slope factor, so the gain is -2 by
* geometry alone, and the stack sits near 0.75 V, where the PMOS followers of
* the trim keep their headroom.
xlp1  outp lp1  lp1  outp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp2  lp1  vss  vss  lp1  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln1  outn ln1  ln1  outn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln2  ln1  vss  vss  ln1  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- integration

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
