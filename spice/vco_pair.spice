* cross-coupled pair

.subckt vco_pair tankp tankn gatep gaten tail vss
* 241.32 um from the start-up ratio of 3 at ss_hot, code 15, vtune 1.5 V with a 4.5 mA tail
* nf = 12 is the fewest even count that holds the R_G term under 5% of gm (3.8%, both gate ends contacted)
XM1 tankp gatep tail vss sky130_fd_pr__nfet_01v8 w=241.32 l=0.15 nf=12 ad=34.9914 as=40.8233 pd=244.8 ps=285.6
XM2 tankn gaten tail vss sky130_fd_pr__nfet_01v8 w=241.32 l=0.15 nf=12 ad=34.9914 as=40.8233 pd=244.8 ps=285.6

* wire load estimate, drain straps over 20 um fingers
Cwire_drain_p tankp vss 8f
Cwire_drain_n tankn vss 8f
* wire load estimate, source straps to the tail
Cwire_tail tail vss 10f
.ends
