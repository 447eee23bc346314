* The cells of bench trim_transfer
* loupe_trim
.subckt loupe_trim vdd vss inp inn code0 code1 code2 code3 code4 code5 code6 cal ib outp outn
X0 outp ib vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=1.4 w=1 l=8
.ends
