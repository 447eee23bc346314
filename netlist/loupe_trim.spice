* ----------------------------------------------------------------------------
* loupe_trim.spice
* Trim followers and 7-bit steering current DAC
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- unit

.subckt loupe_trim_unit vdd bias drain
xsource  drain   bias    vdd     vdd     sky130_fd_pr__pfet_01v8      w=1     l=8             ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends loupe_trim_unit

* ---------------------------------------------------------------- trim

.subckt loupe_trim vdd vss inp inn code0 code1 code2 code3 code4 code5 code6 ib outp outn

* reference
* The short-channel device under the reference sets the cascode level at ib. The
* on-state switch gates sit at that level, so the switches work as cascodes that
* hide the unit drains from the follower outputs (0.15 to 0.3 V across each unit).
xref     refmid  ib      vdd     vdd     sky130_fd_pr__pfet_01v8      w=50    l=8     nf=50   ad=14.5   as=14.5   pd=129.0  ps=129.0
xrefcas  ib      ib      refmid  vdd     sky130_fd_pr__pfet_01v8      w=1     l=0.15          ad=0.29   as=0.29   pd=2.58   ps=2.58

* fixed bias
* Twice the reference, because the follower slope factor is near 2 and 50 nA
* would give +-65 mV in steps up to 1.1 mV.
xfixp    fixmidp ib      vdd     vdd     sky130_fd_pr__pfet_01v8      w=100   l=8     nf=100  ad=29.0   as=29.0   pd=258.0  ps=258.0
xfixn    fixmidn ib      vdd     vdd     sky130_fd_pr__pfet_01v8      w=100   l=8     nf=100  ad=29.0   as=29.0   pd=258.0  ps=258.0
xfixcasp outp    ib      fixmidp vdd     sky130_fd_pr__pfet_01v8      w=2.0   l=0.15          ad=0.58   as=0.58   pd=4.58   ps=4.58
xfixcasn outn    ib      fixmidn vdd     sky130_fd_pr__pfet_01v8      w=2.0   l=0.15          ad=0.58   as=0.58   pd=4.58   ps=4.58

* followers
* Each gate loads shaper2 with about 1 fF up to 1 MHz and 5 fF at 10 MHz (tt),
* because the bulk tied to the source bootstraps most of the 135 fF gate area.
xfolp    vss     inp     outp    outp    sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     nf=2    ad=2.32   as=2.32   pd=17.16  ps=17.16
xfoln    vss     inn     outn    outn    sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     nf=2    ad=2.32   as=2.32   pd=17.16  ps=17.16

* switch drivers
* The drivers swing between vdd and the cascode level at ib. Long channels keep
* their leakage into ib negligible at ff, 70 C.
xdrvnp0  gaten0  code0   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn0  gaten0  code0   ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp0  gatep0  gaten0  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn0  gatep0  gaten0  ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp1  gaten1  code1   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn1  gaten1  code1   ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp1  gatep1  gaten1  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn1  gatep1  gaten1  ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp2  gaten2  code2   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn2  gaten2  code2   ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp2  gatep2  gaten2  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn2  gatep2  gaten2  ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp3  gaten3  code3   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn3  gaten3  code3   ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp3  gatep3  gaten3  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn3  gatep3  gaten3  ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp4  gaten4  code4   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn4  gaten4  code4   ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp4  gatep4  gaten4  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn4  gatep4  gaten4  ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp5  gaten5  code5   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn5  gaten5  code5   ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp5  gatep5  gaten5  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn5  gatep5  gaten5  ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnp6  gaten6  code6   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvnn6  gaten6  code6   ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpp6  gatep6  gaten6  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42
xdrvpn6  gatep6  gaten6  ib      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5           ad=0.122  as=0.122  pd=1.42   ps=1.42

* steering switches
xswp0    outp    gatep0  bit0    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn0    outn    gaten0  bit0    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xswp1    outp    gatep1  bit1    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn1    outn    gaten1  bit1    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xswp2    outp    gatep2  bit2    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn2    outn    gaten2  bit2    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xswp3    outp    gatep3  bit3    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn3    outn    gaten3  bit3    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xswp4    outp    gatep4  bit4    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xswn4    outn    gaten4  bit4    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15          ad=0.122  as=0.122  pd=1.42   ps=1.42
xswp5    outp    gatep5  bit5    vdd     sky130_fd_pr__pfet_01v8      w=0.64  l=0.15          ad=0.186  as=0.186  pd=1.86   ps=1.86
xswn5    outn    gaten5  bit5    vdd     sky130_fd_pr__pfet_01v8      w=0.64  l=0.15          ad=0.186  as=0.186  pd=1.86   ps=1.86
xswp6    outp    gatep6  bit6    vdd     sky130_fd_pr__pfet_01v8      w=1.28  l=0.15          ad=0.371  as=0.371  pd=3.14   ps=3.14
xswn6    outn    gaten6  bit6    vdd     sky130_fd_pr__pfet_01v8      w=1.28  l=0.15          ad=0.371  as=0.371  pd=3.14   ps=3.14

* bit 0
xu0_0   vdd ib bit0 loupe_trim_unit

* bit 1
xu1_0   vdd ib bit1 loupe_trim_unit
xu1_1   vdd ib bit1 loupe_trim_unit

* bit 2
xu2_0   vdd ib bit2 loupe_trim_unit
xu2_1   vdd ib bit2 loupe_trim_unit
xu2_2   vdd ib bit2 loupe_trim_unit
xu2_3   vdd ib bit2 loupe_trim_unit

* bit 3
xu3_0   vdd ib bit3 loupe_trim_unit
xu3_1   vdd ib bit3 loupe_trim_unit
xu3_2   vdd ib bit3 loupe_trim_unit
xu3_3   vdd ib bit3 loupe_trim_unit
xu3_4   vdd ib bit3 loupe_trim_unit
xu3_5   vdd ib bit3 loupe_trim_unit
xu3_6   vdd ib bit3 loupe_trim_unit
xu3_7   vdd ib bit3 loupe_trim_unit

* bit 4
xu4_0   vdd ib bit4 loupe_trim_unit
xu4_1   vdd ib bit4 loupe_trim_unit
xu4_2   vdd ib bit4 loupe_trim_unit
xu4_3   vdd ib bit4 loupe_trim_unit
xu4_4   vdd ib bit4 loupe_trim_unit
xu4_5   vdd ib bit4 loupe_trim_unit
xu4_6   vdd ib bit4 loupe_trim_unit
xu4_7   vdd ib bit4 loupe_trim_unit
xu4_8   vdd ib bit4 loupe_trim_unit
xu4_9   vdd ib bit4 loupe_trim_unit
xu4_10  vdd ib bit4 loupe_trim_unit
xu4_11  vdd ib bit4 loupe_trim_unit
xu4_12  vdd ib bit4 loupe_trim_unit
xu4_13  vdd ib bit4 loupe_trim_unit
xu4_14  vdd ib bit4 loupe_trim_unit
xu4_15  vdd ib bit4 loupe_trim_unit

* bit 5
xu5_0   vdd ib bit5 loupe_trim_unit
xu5_1   vdd ib bit5 loupe_trim_unit
xu5_2   vdd ib bit5 loupe_trim_unit
xu5_3   vdd ib bit5 loupe_trim_unit
xu5_4   vdd ib bit5 loupe_trim_unit
xu5_5   vdd ib bit5 loupe_trim_unit
xu5_6   vdd ib bit5 loupe_trim_unit
xu5_7   vdd ib bit5 loupe_trim_unit
xu5_8   vdd ib bit5 loupe_trim_unit
xu5_9   vdd ib bit5 loupe_trim_unit
xu5_10  vdd ib bit5 loupe_trim_unit
xu5_11  vdd ib bit5 loupe_trim_unit
xu5_12  vdd ib bit5 loupe_trim_unit
xu5_13  vdd ib bit5 loupe_trim_unit
xu5_14  vdd ib bit5 loupe_trim_unit
xu5_15  vdd ib bit5 loupe_trim_unit
xu5_16  vdd ib bit5 loupe_trim_unit
xu5_17  vdd ib bit5 loupe_trim_unit
xu5_18  vdd ib bit5 loupe_trim_unit
xu5_19  vdd ib bit5 loupe_trim_unit
xu5_20  vdd ib bit5 loupe_trim_unit
xu5_21  vdd ib bit5 loupe_trim_unit
xu5_22  vdd ib bit5 loupe_trim_unit
xu5_23  vdd ib bit5 loupe_trim_unit
xu5_24  vdd ib bit5 loupe_trim_unit
xu5_25  vdd ib bit5 loupe_trim_unit
xu5_26  vdd ib bit5 loupe_trim_unit
xu5_27  vdd ib bit5 loupe_trim_unit
xu5_28  vdd ib bit5 loupe_trim_unit
xu5_29  vdd ib bit5 loupe_trim_unit
xu5_30  vdd ib bit5 loupe_trim_unit
xu5_31  vdd ib bit5 loupe_trim_unit

* bit 6
xu6_0   vdd ib bit6 loupe_trim_unit
xu6_1   vdd ib bit6 loupe_trim_unit
xu6_2   vdd ib bit6 loupe_trim_unit
xu6_3   vdd ib bit6 loupe_trim_unit
xu6_4   vdd ib bit6 loupe_trim_unit
xu6_5   vdd ib bit6 loupe_trim_unit
xu6_6   vdd ib bit6 loupe_trim_unit
xu6_7   vdd ib bit6 loupe_trim_unit
xu6_8   vdd ib bit6 loupe_trim_unit
xu6_9   vdd ib bit6 loupe_trim_unit
xu6_10  vdd ib bit6 loupe_trim_unit
xu6_11  vdd ib bit6 loupe_trim_unit
xu6_12  vdd ib bit6 loupe_trim_unit
xu6_13  vdd ib bit6 loupe_trim_unit
xu6_14  vdd ib bit6 loupe_trim_unit
xu6_15  vdd ib bit6 loupe_trim_unit
xu6_16  vdd ib bit6 loupe_trim_unit
xu6_17  vdd ib bit6 loupe_trim_unit
xu6_18  vdd ib bit6 loupe_trim_unit
xu6_19  vdd ib bit6 loupe_trim_unit
xu6_20  vdd ib bit6 loupe_trim_unit
xu6_21  vdd ib bit6 loupe_trim_unit
xu6_22  vdd ib bit6 loupe_trim_unit
xu6_23  vdd ib bit6 loupe_trim_unit
xu6_24  vdd ib bit6 loupe_trim_unit
xu6_25  vdd ib bit6 loupe_trim_unit
xu6_26  vdd ib bit6 loupe_trim_unit
xu6_27  vdd ib bit6 loupe_trim_unit
xu6_28  vdd ib bit6 loupe_trim_unit
xu6_29  vdd ib bit6 loupe_trim_unit
xu6_30  vdd ib bit6 loupe_trim_unit
xu6_31  vdd ib bit6 loupe_trim_unit
xu6_32  vdd ib bit6 loupe_trim_unit
xu6_33  vdd ib bit6 loupe_trim_unit
xu6_34  vdd ib bit6 loupe_trim_unit
xu6_35  vdd ib bit6 loupe_trim_unit
xu6_36  vdd ib bit6 loupe_trim_unit
xu6_37  vdd ib bit6 loupe_trim_unit
xu6_38  vdd ib bit6 loupe_trim_unit
xu6_39  vdd ib bit6 loupe_trim_unit
xu6_40  vdd ib bit6 loupe_trim_unit
xu6_41  vdd ib bit6 loupe_trim_unit
xu6_42  vdd ib bit6 loupe_trim_unit
xu6_43  vdd ib bit6 loupe_trim_unit
xu6_44  vdd ib bit6 loupe_trim_unit
xu6_45  vdd ib bit6 loupe_trim_unit
xu6_46  vdd ib bit6 loupe_trim_unit
xu6_47  vdd ib bit6 loupe_trim_unit
xu6_48  vdd ib bit6 loupe_trim_unit
xu6_49  vdd ib bit6 loupe_trim_unit
xu6_50  vdd ib bit6 loupe_trim_unit
xu6_51  vdd ib bit6 loupe_trim_unit
xu6_52  vdd ib bit6 loupe_trim_unit
xu6_53  vdd ib bit6 loupe_trim_unit
xu6_54  vdd ib bit6 loupe_trim_unit
xu6_55  vdd ib bit6 loupe_trim_unit
xu6_56  vdd ib bit6 loupe_trim_unit
xu6_57  vdd ib bit6 loupe_trim_unit
xu6_58  vdd ib bit6 loupe_trim_unit
xu6_59  vdd ib bit6 loupe_trim_unit
xu6_60  vdd ib bit6 loupe_trim_unit
xu6_61  vdd ib bit6 loupe_trim_unit
xu6_62  vdd ib bit6 loupe_trim_unit
xu6_63  vdd ib bit6 loupe_trim_unit

.ends loupe_trim
