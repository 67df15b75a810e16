* centre-tapped tank inductor model

* differential Q at 2.44 GHz, which the inductor's own benches may change
.param tank_q=10

.subckt vco_tank tankp tankn vdd
* L_diff 2.5 nH lies above the 1.8 nH that start-up needs at Q = 10 for a ratio of 2.5 at ss_hot
* and well below the 7.3 nH where the fixed MIM would run out, both from the sizing script.
* It is written as two halves of L_half/(1+k), so the differential mode sees L_half = 1.25 nH a side.
* L2 is written from the centre tap outward, so that its dot follows the differential current
L1 tankp mid_p 0.8333n
L2 mid_n tankn 0.8333n
K12 L1 L2 0.5
* 1.916 ohm a half gives Q = 10 at 2.44 GHz, falling in proportion to frequency below it
R1 mid_p vdd {19.16/tank_q}
R2 vdd mid_n {19.16/tank_q}
.ends
