* differential source-follower buffer

.subckt vco_buffer tankp tankn outp outn nbias vdd vss
* followers
* 20 um at 0.75 mA sets about 8 mS, so the 50 fF divider input is driven well past 2.5 GHz,
* while Cgd and the bootstrapped Cgs load each tank side with under 25 fF
XM1 vdd tankp outp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XM2 vdd tankn outn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* sinks, 15 fingers of the tail's 2.5 um, 50 uA nbias diode for 0.75 mA each
XM3 outp nbias vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.5 nf=15 ad=5.8 as=5.8 pd=44.64 ps=44.64
XM4 outn nbias vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.5 nf=15 ad=5.8 as=5.8 pd=44.64 ps=44.64

* wire load estimate
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f
.ends
