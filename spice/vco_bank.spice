* band bank

* one LSB unit
.subckt vco_bank_unit tankp tankn bit bias vss
* 83 fF each, top plate on the switch node
* Cu is 83 fF, so that code 15 reaches 2.18 GHz at 1.5 V and tt, with the step near 27 MHz at code 7.
XC1 a tankp sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XC2 b tankn sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
* W = 18 um for Q 42 at tt and 26 at ss_hot, at 11 fF of off residue a side.
* The residue can be taken back from the fixed MIM, while the on loss adds to the start-up load.
* nf = 3 gives each node two 6 um strips, so both halves see the same junction.
XM1 a bit b vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16
* 120 kohm keeps all 15 off units below 2% of the inductor's loss at code 0
XR1 a bias vss sky130_fd_pr__res_high_po w=0.35 l=120
XR2 b bias vss sky130_fd_pr__res_high_po w=0.35 l=120
.ends vco_bank_unit

* switch-node bias and switch-gate feed of one bit
.subckt vco_bank_bias bias bit gate vdd vss
* vdd/2 divider, 2.5 uA
XR1 vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=360
XR2 bias vss vss sky130_fd_pr__res_high_po w=0.35 l=360
* pull to about 0.1 V while the bit is 1
XR3 bias pull vss sky130_fd_pr__res_high_po w=0.35 l=21
XM1 pull bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The switch gates sit at 0.95 vdd from a 20k/380k divider, 5 uA while the bit is 1. Their |Vgb|
* counts as oxide stress, and the tank ripple that their Cgd carries would lift a gate held at the
* pin's level past 1.98 V. The divider and 0.5 pF keep that ripple off the pin too, whose level is
* XM1's |Vgs|. The 5% less drive raises the on resistance by about 6% at ss.
XR4 bit gate vss sky130_fd_pr__res_high_po w=0.35 l=19
XR5 gate vss vss sky130_fd_pr__res_high_po w=0.35 l=361
XC1 gate vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends vco_bank_bias

.subckt vco_bank tankp tankn b0 b1 b2 b3 vdd vss
* fixed capacitance, 34 fF differential each, so 68 fF per side per instance
* Two are left once the drawn blocks' wiring is counted, which puts code 7 at 2.44 GHz at 1.2 V and tt.
* Plates alternate so that tankp and tankn see the same bottom-plate load.
XF1 tankp tankn sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
XF2 tankn tankp sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97

* switch-node bias, one generator a bit
XB0 bias0 b0 gate0 vdd vss vco_bank_bias
XB1 bias1 b1 gate1 vdd vss vco_bank_bias
XB2 bias2 b2 gate2 vdd vss vco_bank_bias
XB3 bias3 b3 gate3 vdd vss vco_bank_bias

* bit 0
XU0 tankp tankn gate0 bias0 vss vco_bank_unit

* bit 1
XU1 tankp tankn gate1 bias1 vss vco_bank_unit
XU2 tankp tankn gate1 bias1 vss vco_bank_unit

* bit 2
XU3 tankp tankn gate2 bias2 vss vco_bank_unit
XU4 tankp tankn gate2 bias2 vss vco_bank_unit
XU5 tankp tankn gate2 bias2 vss vco_bank_unit
XU6 tankp tankn gate2 bias2 vss vco_bank_unit

* bit 3
XU7 tankp tankn gate3 bias3 vss vco_bank_unit
XU8 tankp tankn gate3 bias3 vss vco_bank_unit
XU9 tankp tankn gate3 bias3 vss vco_bank_unit
XU10 tankp tankn gate3 bias3 vss vco_bank_unit
XU11 tankp tankn gate3 bias3 vss vco_bank_unit
XU12 tankp tankn gate3 bias3 vss vco_bank_unit
XU13 tankp tankn gate3 bias3 vss vco_bank_unit
XU14 tankp tankn gate3 bias3 vss vco_bank_unit
.ends vco_bank
