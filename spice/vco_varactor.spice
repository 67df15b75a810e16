* tuning varactors

.subckt vco_varactor tankp tankn vtune vdd vss
* coupling, 3.1 pF a side, top plate on the gate
* The larger coupling restores the tuning span that the gate wiring's fixed capacitance took.
* That wiring also loads the gate, so a 0.5 V tank swing still reaches it as 0.34 V at most.
XCP1 gatep tankp sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
XCP2 gatep tankp sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
XCP3 gatep tankp sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
XCP4 gatep tankp sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
XCP5 gatep tankp sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
XCP6 gatep tankp sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
XCN1 gaten tankn sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
XCN2 gaten tankn sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
XCN3 gaten tankn sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
XCN4 gaten tankn sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
XCN5 gaten tankn sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
XCN6 gaten tankn sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0

* varactor rows, 2760 um of 0.18 um gate a side, n-well at vdd
* Each row between well taps is its own instance. The kit's BSIM4 body network is a
* fixed 50 ohm set per instance, so one wide instance would put about 25 ohm in series
* with the depleted gate and report a path Q near 7 that no drawn varactor has.
XMP1 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP2 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP3 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP4 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP5 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP6 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP7 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP8 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP9 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP10 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP11 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP12 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP13 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP14 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP15 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP16 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP17 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP18 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP19 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP20 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP21 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP22 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP23 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMP24 tune gatep tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96

XMN1 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN2 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN3 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN4 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN5 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN6 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN7 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN8 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN9 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN10 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN11 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN12 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN13 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN14 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN15 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN16 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN17 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN18 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN19 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN20 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN21 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN22 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN23 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96
XMN24 tune gaten tune vdd sky130_fd_pr__pfet_01v8 w=115 l=0.18 nf=23 ad=15.95 as=17.40 pd=116.38 ps=126.96

* gate bias at 2vdd/9 from nine equal segments, 5 uA
* 2vdd/9 sits 0.1 V above the oxide minimum of vdd/6. It moves the steep part of the C-V up
* by the same amount, which balances the code-0 and code-15 band edges.
XRD1 vdd divider1 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD2 divider1 divider2 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD3 divider2 divider3 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD4 divider3 divider4 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD5 divider4 divider5 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD6 divider5 divider6 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD7 divider6 gbias vss sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD8 gbias divider7 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
XRD9 divider7 vss vss sky130_fd_pr__res_high_po w=0.35 l=39.2
* 5.8 pF holds gbias near 5.5 nV/rtHz at 1 MHz. The divider still makes 86% of the gates' common-mode
* noise there, but each added pF also lets more of the gate feeds' own noise reach the gates, so 8 pF
* more would gain only 1.8 dB on the gates' FM term. Once the tank swings, the gates draw about 0.3 uA
* each (0.66 mV across a 2 kohm feed at tt in make settle), and through the divider's 62 kohm gbias
* sinks by up to 30 mV with about 1 us. The overview pullrange-vco, section Settling of the varactor
* bias, gives how far the figures of CI lie from settled.
XCB1 gbias vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCB2 gbias vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCB3 gbias vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* 2 kohm gate feeds
* A feed either well below or well above the gate node's 5 to 8 pF at 1 MHz is quiet. At 2 kohm it loads
* each tank side with about 0.2 mS, and the gates follow gbias within 20 ns.
XRGP gbias gatep vss sky130_fd_pr__res_high_po w=0.35 l=1.9
XRGN gbias gaten vss sky130_fd_pr__res_high_po w=0.35 l=1.9

* tuning feed, 0.5 kohm and 7.9 pF, a pole at 40 MHz from the MIMs alone
* The feed makes 2.9 nV/rtHz at the tune node, where the 0.35 x 1.9 um feed made 6.8. It is one
* 1.41 um wide resistor, because at 0.35 um the contact heads alone come to about 0.7 kohm.
* The MIMs are 4 ohm at the tank's second harmonic.
XRT vtune tune vss sky130_fd_pr__res_high_po w=1.41 l=1.0
XCD1 tune vss sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
XCD2 tune vss sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
XCD3 tune vss sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
XCD4 tune vss sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
XCD5 tune vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCD6 tune vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCD7 tune vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends vco_varactor
