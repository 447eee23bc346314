* ------------------------------------------------------------------------------
* loupe_shaper1.spice
* First shaper stage, weak-inversion pair with diode stacks
* ------------------------------------------------------------------------------
* Gain is set by two PMOS load diodes against one NMOS input device per side,
* -2 n_p / n_n, about -2.8 here because the kit's PMOS slope factor is near 2
* and the NMOS one near 1.45. The output nodes carry the first integrating pole,
* tau = 2 n_p Ut / I * C. The bias block sinks 50 nA from ib.

.subckt loupe_shaper1 vdd vss in ref ib outp outn

* ---------------------------------------------------------------- bias
xmpd  ib   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm1 nb   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm2 nb   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd  nb   nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt   tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- pair
* Low-threshold NMOS in weak inversion, 8 um2 for a 2 mV offset. In falling with a positive
* charge turns xma off, so outp (its drain) rises.
xma   outp in   tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb   outn ref  tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- loads
* Each diode in its own n-well with the bulk on its source, so the stack
* needs no body effect headroom
xlp1  lp1  lp1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2  outp outp lp1  lp1  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1  ln1  ln1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2  outn outn ln1  ln1  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- integration
* Gate-oxide capacitors, inverted at the 1.1 V output level. Oxide spreads less
* over corners than MIM, which keeps the peaking time inside its window.
xcp   vss  outp vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=1.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn   vss  outn vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=1.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- wire
cw1 outp 0 3f
cw2 outn 0 3f
cw3 tail 0 2f

.ends loupe_shaper1
