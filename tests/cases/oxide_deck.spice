oxide test deck: a varactor and a switch at the top level
.param code=0 vtune=0.3 vdd=1.98 kick_volts=1.0

Vdd vdd 0 {vdd}
Vtune tune 0 {vtune}
Xvaractor tune gate tune vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswitch left bit right 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 5p 40n 0 10p
.endc
.end
