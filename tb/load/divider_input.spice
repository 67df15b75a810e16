* divider clock input load

.subckt divider_input outp outn vss
* 50 fF a side for CML divider clock gates and their wiring, with the 0.15 um MIM edge term
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends
