* ----------------------------------------------------------------------------
* loupe_trim.spice
* Trim followers and 7-bit steering current DAC
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- unit

.subckt loupe_trim_unit vdd bias drain
xsource  drain   bias    vdd     vdd     sky130_fd_pr__pfet_01v8      w=1     l=8             ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends loupe_trim_unit

* ---------------------------------------------------------------- trim

.subckt loupe_trim vdd vss inp inn code0 code1 code2 code3 code4 code5 code6 cal ib outp outn

* reference and fixed bias
* Fingers of 1 x 2 at 12.5 nA give each follower a fixed 75 nA. They are kept
* short, because their gates load the ib node and set the settling after
* power-up.
xref     ib      ib      vdd     vdd     sky130_fd_pr__pfet_01v8      w=4     l=2     nf=4    ad=0.58   as=0.58   pd=5.16   ps=5.16
xfixp    outp    ib      vdd     vdd     sky130_fd_pr__pfet_01v8      w=6     l=2     nf=6    ad=0.87   as=0.87   pd=7.74   ps=7.74
xfixn    outn    ib      vdd     vdd     sky130_fd_pr__pfet_01v8      w=6     l=2     nf=6    ad=0.87   as=0.87   pd=7.74   ps=7.74
xtap     nb      ib      vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=2     nf=2    ad=0.29   as=0.29   pd=2.58   ps=2.58

* unit line feed
* The unit line gets its own 100 nA diode through the NMOS mirror, because its
* 3 pF of unit gates would take tens of us to settle on 50 nA. Unit current is
* 2 x 12.5 nA x 8 / 2 / 100 = 1 nA, every ratio from repeated fingers.
xnin     nb      nb      vss     vss     sky130_fd_pr__nfet_01v8      w=2     l=4     nf=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xnout    pg      nb      vss     vss     sky130_fd_pr__nfet_01v8      w=8     l=4     nf=8    ad=1.16   as=1.16   pd=10.32  ps=10.32
xnref    sense   nb      vss     vss     sky130_fd_pr__nfet_01v8      w=1     l=4             ad=0.29   as=0.29   pd=2.58   ps=2.58
xudiode  pg      pg      vdd     vdd     sky130_fd_pr__pfet_01v8      w=100   l=8     nf=100  ad=14.5   as=14.5   pd=129    ps=129

* start-up kick
* After power-up xkick pulls the unit line down until the sense copy (16 nA)
* outruns xnref (12.5 nA), and the inverter then holds it off. The MIM cap keeps
* sense low while the supply ramps.
xsense   sense   pg      vdd     vdd     sky130_fd_pr__pfet_01v8      w=16    l=8     nf=16   ad=2.32   as=2.32   pd=20.64  ps=20.64
xcsense  sense   vss     sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xkickp   kick    sense   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xkickn   kick    sense   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xkick    pg      kick    vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=4             ad=0.122  as=0.122  pd=1.42   ps=1.42

* followers
* Wide enough to stay in weak inversion, where the level shift per step and
* the trim range follow n Ut, and 50 um2 each for 2.2 mV rms between them.
xfolp    vss     inp     outp    outp    sky130_fd_pr__pfet_01v8_lvt  w=20    l=2.5   nf=2    ad=2.9    as=2.9    pd=21.16  ps=21.16
xfoln    vss     inn     outn    outn    sky130_fd_pr__pfet_01v8_lvt  w=20    l=2.5   nf=2    ad=2.9    as=2.9    pd=21.16  ps=21.16

* switch drivers
* Long channels keep the inverter leakage negligible at ff, 70 C.
xdrvnp0  gaten0  code0   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn0  gaten0  code0   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp0  gatep0  gaten0  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn0  gatep0  gaten0  vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp1  gaten1  code1   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn1  gaten1  code1   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp1  gatep1  gaten1  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn1  gatep1  gaten1  vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp2  gaten2  code2   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn2  gaten2  code2   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp2  gatep2  gaten2  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn2  gatep2  gaten2  vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp3  gaten3  code3   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn3  gaten3  code3   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp3  gatep3  gaten3  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn3  gatep3  gaten3  vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp4  gaten4  code4   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn4  gaten4  code4   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp4  gatep4  gaten4  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn4  gatep4  gaten4  vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp5  gaten5  code5   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn5  gaten5  code5   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp5  gatep5  gaten5  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn5  gatep5  gaten5  vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp6  gaten6  code6   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn6  gaten6  code6   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp6  gatep6  gaten6  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn6  gatep6  gaten6  vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvcp   calb    cal     vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvcn   calb    cal     vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42

* steering switches
xswp0    outp    gatep0  bit0    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn0    outn    gaten0  bit0    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswp1    outp    gatep1  bit1    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn1    outn    gaten1  bit1    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswp2    outp    gatep2  bit2    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn2    outn    gaten2  bit2    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswp3    outp    gatep3  bit3    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn3    outn    gaten3  bit3    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswp4    outp    gatep4  bit4    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn4    outn    gaten4  bit4    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswp5    outp    gatep5  bit5    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn5    outn    gaten5  bit5    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswp6    outp    gatep6  bit6    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn6    outn    gaten6  bit6    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42

* half step
* One more unit into outp while cal = 1 only moves the level by half a step,
* so the search ends half a step above the null and the threshold error after
* cal is centred on zero instead of lying between 0 and one step.
xhalf    vdd pg half loupe_trim_unit
xswh     outp    calb    half    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42

* bit 0
xu0_0    vdd pg bit0 loupe_trim_unit

* bit 1
xu1_0    vdd pg bit1 loupe_trim_unit
xu1_1    vdd pg bit1 loupe_trim_unit

* bit 2
xu2_0    vdd pg bit2 loupe_trim_unit
xu2_1    vdd pg bit2 loupe_trim_unit
xu2_2    vdd pg bit2 loupe_trim_unit
xu2_3    vdd pg bit2 loupe_trim_unit

* bit 3
xu3_0    vdd pg bit3 loupe_trim_unit
xu3_1    vdd pg bit3 loupe_trim_unit
xu3_2    vdd pg bit3 loupe_trim_unit
xu3_3    vdd pg bit3 loupe_trim_unit
xu3_4    vdd pg bit3 loupe_trim_unit
xu3_5    vdd pg bit3 loupe_trim_unit
xu3_6    vdd pg bit3 loupe_trim_unit
xu3_7    vdd pg bit3 loupe_trim_unit

* bit 4
xu4_0    vdd pg bit4 loupe_trim_unit
xu4_1    vdd pg bit4 loupe_trim_unit
xu4_2    vdd pg bit4 loupe_trim_unit
xu4_3    vdd pg bit4 loupe_trim_unit
xu4_4    vdd pg bit4 loupe_trim_unit
xu4_5    vdd pg bit4 loupe_trim_unit
xu4_6    vdd pg bit4 loupe_trim_unit
xu4_7    vdd pg bit4 loupe_trim_unit
xu4_8    vdd pg bit4 loupe_trim_unit
xu4_9    vdd pg bit4 loupe_trim_unit
xu4_10   vdd pg bit4 loupe_trim_unit
xu4_11   vdd pg bit4 loupe_trim_unit
xu4_12   vdd pg bit4 loupe_trim_unit
xu4_13   vdd pg bit4 loupe_trim_unit
xu4_14   vdd pg bit4 loupe_trim_unit
xu4_15   vdd pg bit4 loupe_trim_unit

* bit 5
xu5_0    vdd pg bit5 loupe_trim_unit
xu5_1    vdd pg bit5 loupe_trim_unit
xu5_2    vdd pg bit5 loupe_trim_unit
xu5_3    vdd pg bit5 loupe_trim_unit
xu5_4    vdd pg bit5 loupe_trim_unit
xu5_5    vdd pg bit5 loupe_trim_unit
xu5_6    vdd pg bit5 loupe_trim_unit
xu5_7    vdd pg bit5 loupe_trim_unit
xu5_8    vdd pg bit5 loupe_trim_unit
xu5_9    vdd pg bit5 loupe_trim_unit
xu5_10   vdd pg bit5 loupe_trim_unit
xu5_11   vdd pg bit5 loupe_trim_unit
xu5_12   vdd pg bit5 loupe_trim_unit
xu5_13   vdd pg bit5 loupe_trim_unit
xu5_14   vdd pg bit5 loupe_trim_unit
xu5_15   vdd pg bit5 loupe_trim_unit
xu5_16   vdd pg bit5 loupe_trim_unit
xu5_17   vdd pg bit5 loupe_trim_unit
xu5_18   vdd pg bit5 loupe_trim_unit
xu5_19   vdd pg bit5 loupe_trim_unit
xu5_20   vdd pg bit5 loupe_trim_unit
xu5_21   vdd pg bit5 loupe_trim_unit
xu5_22   vdd pg bit5 loupe_trim_unit
xu5_23   vdd pg bit5 loupe_trim_unit
xu5_24   vdd pg bit5 loupe_trim_unit
xu5_25   vdd pg bit5 loupe_trim_unit
xu5_26   vdd pg bit5 loupe_trim_unit
xu5_27   vdd pg bit5 loupe_trim_unit
xu5_28   vdd pg bit5 loupe_trim_unit
xu5_29   vdd pg bit5 loupe_trim_unit
xu5_30   vdd pg bit5 loupe_trim_unit
xu5_31   vdd pg bit5 loupe_trim_unit

* bit 6
xu6_0    vdd pg bit6 loupe_trim_unit
xu6_1    vdd pg bit6 loupe_trim_unit
xu6_2    vdd pg bit6 loupe_trim_unit
xu6_3    vdd pg bit6 loupe_trim_unit
xu6_4    vdd pg bit6 loupe_trim_unit
xu6_5    vdd pg bit6 loupe_trim_unit
xu6_6    vdd pg bit6 loupe_trim_unit
xu6_7    vdd pg bit6 loupe_trim_unit
xu6_8    vdd pg bit6 loupe_trim_unit
xu6_9    vdd pg bit6 loupe_trim_unit
xu6_10   vdd pg bit6 loupe_trim_unit
xu6_11   vdd pg bit6 loupe_trim_unit
xu6_12   vdd pg bit6 loupe_trim_unit
xu6_13   vdd pg bit6 loupe_trim_unit
xu6_14   vdd pg bit6 loupe_trim_unit
xu6_15   vdd pg bit6 loupe_trim_unit
xu6_16   vdd pg bit6 loupe_trim_unit
xu6_17   vdd pg bit6 loupe_trim_unit
xu6_18   vdd pg bit6 loupe_trim_unit
xu6_19   vdd pg bit6 loupe_trim_unit
xu6_20   vdd pg bit6 loupe_trim_unit
xu6_21   vdd pg bit6 loupe_trim_unit
xu6_22   vdd pg bit6 loupe_trim_unit
xu6_23   vdd pg bit6 loupe_trim_unit
xu6_24   vdd pg bit6 loupe_trim_unit
xu6_25   vdd pg bit6 loupe_trim_unit
xu6_26   vdd pg bit6 loupe_trim_unit
xu6_27   vdd pg bit6 loupe_trim_unit
xu6_28   vdd pg bit6 loupe_trim_unit
xu6_29   vdd pg bit6 loupe_trim_unit
xu6_30   vdd pg bit6 loupe_trim_unit
xu6_31   vdd pg bit6 loupe_trim_unit
xu6_32   vdd pg bit6 loupe_trim_unit
xu6_33   vdd pg bit6 loupe_trim_unit
xu6_34   vdd pg bit6 loupe_trim_unit
xu6_35   vdd pg bit6 loupe_trim_unit
xu6_36   vdd pg bit6 loupe_trim_unit
xu6_37   vdd pg bit6 loupe_trim_unit
xu6_38   vdd pg bit6 loupe_trim_unit
xu6_39   vdd pg bit6 loupe_trim_unit
xu6_40   vdd pg bit6 loupe_trim_unit
xu6_41   vdd pg bit6 loupe_trim_unit
xu6_42   vdd pg bit6 loupe_trim_unit
xu6_43   vdd pg bit6 loupe_trim_unit
xu6_44   vdd pg bit6 loupe_trim_unit
xu6_45   vdd pg bit6 loupe_trim_unit
xu6_46   vdd pg bit6 loupe_trim_unit
xu6_47   vdd pg bit6 loupe_trim_unit
xu6_48   vdd pg bit6 loupe_trim_unit
xu6_49   vdd pg bit6 loupe_trim_unit
xu6_50   vdd pg bit6 loupe_trim_unit
xu6_51   vdd pg bit6 loupe_trim_unit
xu6_52   vdd pg bit6 loupe_trim_unit
xu6_53   vdd pg bit6 loupe_trim_unit
xu6_54   vdd pg bit6 loupe_trim_unit
xu6_55   vdd pg bit6 loupe_trim_unit
xu6_56   vdd pg bit6 loupe_trim_unit
xu6_57   vdd pg bit6 loupe_trim_unit
xu6_58   vdd pg bit6 loupe_trim_unit
xu6_59   vdd pg bit6 loupe_trim_unit
xu6_60   vdd pg bit6 loupe_trim_unit
xu6_61   vdd pg bit6 loupe_trim_unit
xu6_62   vdd pg bit6 loupe_trim_unit
xu6_63   vdd pg bit6 loupe_trim_unit

.ends loupe_trim
