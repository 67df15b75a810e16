* cascode tail, enable and bias

.subckt vco_tail tail nbias iref en vdd vss
* reference stack, one mirror unit under one cascode unit
* The mirror gate is taken from the top of the stack, so the unit sits at the tail mirror's Vds.
XMref ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMref_cas iref cas_bias ref_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tail, 45 units for 4.5 mA
* 5 um by 1 um fingers give four times the gate area of 0.5 um at the same overdrive, which
* brings the mirror's own flicker at 1 MHz from 126 to 77 pA/rtHz.
XMmirror tail_mid mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=450 l=1 nf=90 ad=65.25 as=66.7 pd=476.1 ps=486.68
* Vdsat near 0.14 V at ss_cold leaves both devices saturated with the tail node at 0.55 V
XMcas tail cas_gate tail_mid vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=90 ad=26.1 as=26.68 pd=206.1 ps=210.68

* mirror gate filter
* The mirror multiplies the reference stack's noise by 45, so its gate is fed through 2.2 Mohm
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
* which keeps that ripple off the enable inverter's drain.
XRkick en_b kick vss sky130_fd_pr__res_high_po w=0.35 l=9.6
XMkick kick mirror_gate kick vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8

* pfet mirror fed from half a unit
XMsense pbias iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
