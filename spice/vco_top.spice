* trimmed 2.4 GHz LC VCO macro

.include vco_tank.spice
.include vco_pair.spice
.include vco_tail.spice
.include vco_bank.spice
.include vco_varactor.spice
.include vco_buffer.spice

* pair gate geometry for the gate-resistance model, as drawn in vco_pair
.param pair_finger_w=6.7 pair_l=0.15 pair_nf=48

* tank wiring, met4 at 0.047 ohm/sq, whose resistance the blocks' capacitance-only extraction leaves out
* The floorplan puts the pair under the inductor's taps, the bank to one side and the varactors to
* the other, on a 10 um met4 tank bus. The pair takes 1 square of bus and about 1 inside its own
* met4 bars. The bank and the varactors each take 3 squares of bus, and 4 and 5 squares along
* their own tank straps, where the current is drawn off along the length.
.param wire_pair_sq=2 wire_bank_sq=7 wire_varactor_sq=8 met4_rsh=0.047

.subckt vco_top vdd vss en iref vtune b0 b1 b2 b3 outp outn
Xtank tankp tankn vdd vco_tank
Xpair pairp pairn gatep gaten tail vss vco_pair
Xtail tail nbias iref en b0 b1 b2 b3 vdd vss vco_tail
Xbank bankp bankn b0 b1 b2 b3 vdd vss vco_bank
Xvaractor varp varn vtune vdd vss vco_varactor
Xbuffer tankp tankn outp outn nbias vdd vss vco_buffer

* gate resistance, both gate ends contacted
* The kit's nfet model has rgatemod = 0, so the poly gate resistance is added here and
* follows the corner's poly sheet resistance (sw_rp1).
RG1 pairp gaten {sw_rp1*pair_finger_w/(12*pair_l*pair_nf)}
RG2 pairn gatep {sw_rp1*pair_finger_w/(12*pair_l*pair_nf)}

* tank wiring resistance
Rwire_pair_p tankp pairp {wire_pair_sq*met4_rsh}
Rwire_pair_n tankn pairn {wire_pair_sq*met4_rsh}
Rwire_bank_p tankp bankp {wire_bank_sq*met4_rsh}
Rwire_bank_n tankn bankn {wire_bank_sq*met4_rsh}
Rwire_varactor_p tankp varp {wire_varactor_sq*met4_rsh}
Rwire_varactor_n tankn varn {wire_varactor_sq*met4_rsh}

* wiring capacitance of the tank bus and the gate cross-over, outside the drawn blocks
Cwire_tank_p tankp vss 25f
Cwire_tank_n tankn vss 25f
Cwire_gate_p gatep vss 5f
Cwire_gate_n gaten vss 5f
.ends
