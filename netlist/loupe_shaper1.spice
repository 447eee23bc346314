* ------------------------------------------------------------------------------
* loupe_shaper1.spice
* First shaper stage, weak-inversion pair with diode stacks
* ------------------------------------------------------------------------------
* Gain is set by two PMOS load diodes against one NMOS input device per side,
* -2 n_p / n_n, about -2.8 here because the kit's PMOS slope factor is near 2
* and the NMOS one near 1.35. The output nodes carry the second integrating
* pole, tau = 2 n_p Ut / I * C, where C is oxide: the defined gate capacitors
* and the shaper2 pair gates behind their coupling capacitors. The bias block
* sinks 50 nA from ib.

.subckt loupe_shaper1 vdd vss in ref ib outp outn

* ---------------------------------------------------------------- bias
xmpd  ib   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm1 nb   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm2 nb   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd  nb   nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail 1 uA, ten copies, so that 500 nA per side drives the pole
* capacitance at a node time constant near 25 ns
xmt1  tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2  tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3  tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4  tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5  tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6  tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7  tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8  tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt9  tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt10 tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- pair
* Low-threshold NMOS in weak inversion, 16 um2 for a 2.7 mV offset. In falling with a positive
* charge turns xma off, so outp (its drain) rises.
xma   outp in   tail vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xmb   outn ref  tail vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3

* ---------------------------------------------------------------- loads
* Each diode in its own n-well with the bulk on its source, so the stack
* needs no body effect headroom. W/L = 8 leaves the pair out of triode at ss,
* 1.7 V, 0 C, and keeps each diode above 4 Ut at ff, 1.9 V, 70 C.
xlp1  lp1  lp1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp2  outp outp lp1  lp1  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln1  ln1  ln1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln2  outn outn ln1  ln1  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- wire
cw1 outp 0 3f
cw2 outn 0 3f
cw3 tail 0 2f

.ends loupe_shaper1
