* ----------------------------------------------------------------------------
* loupe_disc.spice
* Discriminator, OTA into current comparator
* ----------------------------------------------------------------------------

.subckt loupe_disc vdd vss inp inn cal ib hit
xcore    vdd vss inp inn cal ib hit gate gate loupe_disc_core
.ends loupe_disc

* ---------------------------------------------------------------- core
* The follower gates (clamp) have a port of their own, so that the loop bench
* can open the follower loop at gate.

.subckt loupe_disc_core vdd vss inp inn cal ib hit gate clamp

* bias
xbias    ib      ib      vdd     vdd     sky130_fd_pr__pfet_01v8      w=4     l=4     nf=2    ad=1.16   as=1.16   pd=9.16   ps=9.16
xbiasn   nbias   ib      vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=4             ad=0.58   as=0.58   pd=4.58   ps=4.58
xnbias   nbias   nbias   vss     vss     sky130_fd_pr__nfet_01v8      w=2     l=4             ad=0.58   as=0.58   pd=4.58   ps=4.58

* ota
* A single mirror, so only four devices set the random offset. xamp runs at
* the current density of xload, so sum trips at the level of the load node and
* the pair and the mirror see equal drain voltages. The lvt loads in strong
* inversion keep the pair out of triode at ss, 1.7 V, 0 C.
xtail    tail    nbias   vss     vss     sky130_fd_pr__nfet_01v8      w=12     l=4     nf=6    ad=1.16   as=1.16   pd=10.32  ps=10.32
xinp     sum     inp     tail    vss     sky130_fd_pr__nfet_01v8      w=6     l=1     nf=2    ad=0.87   as=1.74   pd=6.58   ps=13.16
xinn     load    inn     tail    vss     sky130_fd_pr__nfet_01v8      w=6     l=1     nf=2    ad=0.87   as=1.74   pd=6.58   ps=13.16
xload    load    load    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=2     l=6             ad=0.58   as=0.58   pd=4.58   ps=4.58
xcopy    sum     load    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=2     l=6             ad=0.58   as=0.58   pd=4.58   ps=4.58

* current comparator
* The followers on sum close a loop around xamp, so sum moves little while
* gate crosses the dead band between the two follower thresholds.
xamp     gate    sum     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=1.9           ad=0.122  as=0.122  pd=1.42   ps=1.42
xampload gate    nbias   vss     vss     sky130_fd_pr__nfet_01v8      w=4     l=4     nf=2    ad=0.58   as=0.58   pd=5.16   ps=5.16
xsrcn    vdd     clamp   sum     vss     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xsrcp    vss     clamp   sum     sum     sky130_fd_pr__pfet_01v8      w=0.42  l=0.6           ad=0.122  as=0.122  pd=1.42   ps=1.42

* output
* xdet is referred to vdd like xamp, so hitb falls inside the follower dead
* band at any supply and corner. It is a standard-threshold device, so that it
* turns off well below the level where the NMOS follower holds gate at ff,
* 70 C. Its sink carries 100 nA while idle.
xdet     hitb    gate    vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=1.9           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdetn    hitb    nbias   vss     vss     sky130_fd_pr__nfet_01v8      w=4     l=4     nf=2    ad=0.58   as=0.58   pd=5.16   ps=5.16
xinvp    hit     hitb    vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.84  l=0.15          ad=0.244  as=0.244  pd=2.26   ps=2.26
xinvn    hit     hitb    vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42

* hysteresis
* A fraction of a nA, sunk from sum while hit is high and cal is low, gives about
* 0.2 mV at the input. Ten long devices in series set the small current.
xcalp    calb    cal     vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xcaln    calb    cal     vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xhyson   sum     hit     hys1    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xhyscal  hys1    calb    hys2    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xhys0    hys2    nbias   hys3    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=18            ad=0.122  as=0.122  pd=1.42   ps=1.42
xhys1    hys3    nbias   hys4    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=18            ad=0.122  as=0.122  pd=1.42   ps=1.42
xhys2    hys4    nbias   hys5    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=18            ad=0.122  as=0.122  pd=1.42   ps=1.42
xhys3    hys5    nbias   hys6    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=18            ad=0.122  as=0.122  pd=1.42   ps=1.42
xhys4    hys6    nbias   hys7    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=18            ad=0.122  as=0.122  pd=1.42   ps=1.42
xhys5    hys7    nbias   hys8    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=18            ad=0.122  as=0.122  pd=1.42   ps=1.42
xhys6    hys8    nbias   hys9    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=18            ad=0.122  as=0.122  pd=1.42   ps=1.42
xhys7    hys9    nbias   hys10   vss     sky130_fd_pr__nfet_01v8      w=0.42  l=18            ad=0.122  as=0.122  pd=1.42   ps=1.42
xhys8    hys10   nbias   hys11   vss     sky130_fd_pr__nfet_01v8      w=0.42  l=18            ad=0.122  as=0.122  pd=1.42   ps=1.42
xhys9    hys11   nbias   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=18            ad=0.122  as=0.122  pd=1.42   ps=1.42

.ends loupe_disc_core
