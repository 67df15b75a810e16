* three identical fingers, one drawn the other way round, and one odd finger
.subckt cell drain gate source vss
X0 drain gate source vss sky130_fd_pr__nfet_01v8 ad=0.9715 pd=6.99 as=0.9715 ps=6.99 w=6.7 l=0.15
X1 source gate drain vss sky130_fd_pr__nfet_01v8 ad=0.9715 pd=6.99 as=0.9715 ps=6.99 w=6.7 l=0.15
C0 gate vss 1.2f
X2 drain gate source vss sky130_fd_pr__nfet_01v8 ad=0.9715 pd=6.99 as=0.9715 ps=6.99 w=6.7 l=0.15
X3 drain gate source vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
.ends
