* cross-coupled pair

.subckt vco_pair tankp tankn gatep gaten tail vss
* 321.6 um gives a negr ratio above 3 at ss_hot, code 15, vtune 1.5 V on the 4.5 mA tail
* 48 fingers of 6.7 um hold gm*R_G near 0.19 at tt, under the bound of 0.2, both gate ends contacted, so
* the gate resistance adds a fifth of the channel's noise at the drain
XM1 tankp gatep tail vss sky130_fd_pr__nfet_01v8 w=321.6 l=0.15 nf=48 ad=46.632 as=48.575 pd=335.52 ps=349.5
XM2 tankn gaten tail vss sky130_fd_pr__nfet_01v8 w=321.6 l=0.15 nf=48 ad=46.632 as=48.575 pd=335.52 ps=349.5

.ends
