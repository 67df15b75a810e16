* cascode tail, enable and bias

* cascode gate switch of one band bit
* An off segment's cascode gate sits at vss while the tail node swings, and its Cgd carries that
* swing onto the gate. The switch gates therefore hang on a 10k/190k divider from bit_b to the bit
* pin, which puts them at 0.95 vdd or 0.05 vdd and keeps the ripple from lifting a gate held at
* the rail past 1.98 V. The 10 uA that it draws moves the pin by 10 mV through the chip's driver.
.subckt vco_tail_bit bit cas_gate enb_tg segment_gate vdd vss
* inverter sized as the enable inverter
XMinv_p bit_b bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinv_n bit_b bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRfeed bit_b switch_gate vss sky130_fd_pr__res_high_po w=0.35 l=9.6
XRshunt switch_gate bit vss sky130_fd_pr__res_high_po w=0.35 l=190
* 0.1 pF with the divider's 9.5 kohm, 1 ns as on the enable switch gates
XCswitch switch_gate vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* The pfet passes the cascode gate at 1.62 V, as in the enable switch, and the nfet, on the bit pin
* itself, passes it while cas_gate is still low after enable, where the pfet does not yet conduct.
XMpass_p cas_gate switch_gate segment_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpass_n cas_gate bit segment_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum pulldowns, each only holds a gate
XMoff segment_gate switch_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The pass pfet turns off when en pulls cas_gate down, which would leave the segment's gate floating.
XMhold segment_gate enb_tg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The bit comes through the chip's 1 kohm driver and bit_b from the inverter, both near a rail.
* 0.1 pF on each holds the ripple coupled from the switch gates. Without them the inverter read
* 1.981 V at ff_cold, code 0.
XCbit bit vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCbit_b bit_b vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
.ends vco_tail_bit

.subckt vco_tail tail nbias iref en b0 b1 b2 b3 vdd vss
* reference stack, one mirror unit under one cascode unit
* The mirror gate is taken from the top of the stack, so the unit sits at the tail mirror's Vds.
XMref ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=14 l=1.4 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMref_cas iref cas_bias ref_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tail, 50 uA a finger: 60 fingers always, and 2, 4, 8 and 16 more for b0 to b3
* Each segment has its own cascode, switched by its bit, so the tail rises from 3.0 mA at code 0
* to 4.5 mA at code 15 in steps of 100 uA. The base and b1 to b3 are drawn in halves on either
* side of the reference, each half with its own cascode. 7 um by 1.4 um fingers give twice the
* gate area of 5 um by 1 um at the same overdrive, for less of the mirror's own flicker.
XMmirror_left tail_mid_left mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=210 l=1.4 nf=30 ad=30.45 as=32.48 pd=218.7 ps=233.3
XMmirror_right tail_mid_right mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=210 l=1.4 nf=30 ad=30.45 as=32.48 pd=218.7 ps=233.3
XMmirror_0 tail_mid0 mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=14 l=1.4 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMmirror_1_left tail_mid1_left mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=14 l=1.4 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMmirror_1_right tail_mid1_right mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=14 l=1.4 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMmirror_2_left tail_mid2_left mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=28 l=1.4 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XMmirror_2_right tail_mid2_right mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=28 l=1.4 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XMmirror_3_left tail_mid3_left mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=56 l=1.4 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
XMmirror_3_right tail_mid3_right mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=56 l=1.4 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* Vdsat near 0.14 V at ss_cold leaves both devices saturated with the tail node at 0.55 V
XMcas_left tail cas_gate tail_mid_left vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
XMcas_right tail cas_gate tail_mid_right vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
XMcas_0 tail cas_gate0 tail_mid0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMcas_1_left tail cas_gate1 tail_mid1_left vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMcas_1_right tail cas_gate1 tail_mid1_right vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMcas_2_left tail cas_gate2 tail_mid2_left vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMcas_2_right tail cas_gate2 tail_mid2_right vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMcas_3_left tail cas_gate3 tail_mid3_left vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMcas_3_right tail cas_gate3 tail_mid3_right vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* band bit switches
XB0 b0 cas_gate enb_tg cas_gate0 vdd vss vco_tail_bit
XB1 b1 cas_gate enb_tg cas_gate1 vdd vss vco_tail_bit
XB2 b2 cas_gate enb_tg cas_gate2 vdd vss vco_tail_bit
XB3 b3 cas_gate enb_tg cas_gate3 vdd vss vco_tail_bit

* mirror gate filter
* The mirror multiplies the reference stack's noise by up to 45, so its gate is fed through 2.2 Mohm
* with 10.8 pF, a corner near 6 kHz. The resistor's own noise reaches the tail at 27 pA/rtHz.
XRmirror iref mirror_gate vss sky130_fd_pr__res_high_po w=0.35 l=2200
XCmirror1 mirror_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCmirror2 mirror_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCmirror3 mirror_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCmirror4 mirror_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCmirror5 mirror_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCmirror6 mirror_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* The mirror's channel gives back a third of its charge when the cascode turns on, which would
* lift the filtered gate by 14% in current for tens of us. This device takes it back as en_b falls.
* Its channel carries the mirror gate's 1.4 mV of ripple, so it hangs on en_b through 10 kohm,
* which keeps that ripple off the enable inverter's drain. The segments that a code leaves off give
* back no charge, so the kick is sized for code 0 at the cold corners, where the varactors' oxide is
* read. 250 ns from enable the tail then lies 1.6 to 3.7% above its settled current at code 0 and up
* to 9.1% above at code 15 (ss_hot), and it recovers over tens of us.
XRkick en_b kick vss sky130_fd_pr__res_high_po w=0.35 l=9.6
XMkick kick mirror_gate kick vss sky130_fd_pr__nfet_01v8 w=70 l=1.4 nf=10 ad=10.15 as=12.18 pd=72.9 ps=87.48

* pfet mirror fed from half a unit
XMsense pbias iref vss vss sky130_fd_pr__nfet_01v8 w=7 l=1.4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* cascode bias, about 25 uA
XMpcas cas_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* sized for about 0.3 V across the mirror at ss_cold
XMcas_diode cas_bias cas_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode gate filter
* Once the mirror gate is filtered, noise on the cascode gate moves tail_mid and reaches the tail
* through the mirror's output conductance, where the reference used to cancel it. 440 kohm with
* 5.4 pF takes it below 6 pA/rtHz, and the capacitors also hold the cascode gate up at enable.
XRcas cas_bias cas_hold vss sky130_fd_pr__res_high_po w=0.35 l=440
XCcas1 cas_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcas2 cas_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcas3 cas_hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* buffer sink bias, a half-unit replica at the reference density
* nbias is made by its own diode rather than switched from the mirror gate, so that the
* buffer sinks' gates do not share charge with the tail mirror at enable.
* equal to the pfet diode, so 50 uA into a half-unit diode
XMpnb nbias_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMnb_switch nbias enb_tg nbias_feed vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnb_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMnb_off nbias enb_tg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable
XMinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the pfet carries the gate at 1.62 V, where cas_bias leaves the nfet little overdrive
XMtg_n cas_gate en_tg cas_hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMtg_p cas_gate enb_tg cas_hold vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* The cascode gate carries the tail node's second harmonic onto the switch gates. 20 kohm keeps
* it off en and en_b, which sit at the rails and so have no oxide margin left for ripple.
* Every switch gate hangs on the filtered nodes, each with 0.1 pF, 2 ns with its resistor.
XRtg_n en en_tg vss sky130_fd_pr__res_high_po w=0.35 l=19
XRtg_p en_b enb_tg vss sky130_fd_pr__res_high_po w=0.35 l=19
XCtg_n en_tg vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCtg_p enb_tg vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* en comes through the chip's 1 kohm logic driver and en_b from the inverter, both at a rail with
* no oxide margin left; 0.1 pF on each holds the ripple coupled from the switch gates under 0.3 mV.
XCen en vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCen_b en_b vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XMcas_off cas_gate enb_tg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
