* cells of the flattening case

.subckt pair tankp tankn tail vss
XM1 tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=0.87 pd=4.58 ps=6.87
XM2 tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
.ends

.SUBCKT core vdd tankp tankn vtune vss en
* pair and tail
Xpair tankp tankn tail vss pair
XMtail tail en vss vss sky130_fd_pr__nfet_01v8 w = 10 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* varactor and its gate bias
Ccouple tankp gate 1p
Rbias gate vss 10k
XVAR vtune gate vtune vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
Rload tankn vss 10k
.ENDS
