* macro driven as the chip drives it

* band bits from the code
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* differential tank capacitance at small signal, from negr's resonance at tt
* The varactor adds its 0.27 pF along a step centred on 1.2 V, where its C-V is steepest.
.param ctank_diff={1.45p + 0.0366p*code + 0.272p*(0.5 + 0.5*tanh((vtune - 1.2)/0.15))}

* supply, reference and tuning
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Vtune_source vtune_source 0 {vtune}
XRtune vtune_source vtune 0 sky130_fd_pr__res_high_po w=0.35 l=9.2

* band bits through 1 kohm
Vb0 b0_source 0 {vdd*bit0}
Vb1 b1_source 0 {vdd*bit1}
Vb2 b2_source 0 {vdd*bit2}
Vb3 b3_source 0 {vdd*bit3}
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k
Rb3 b3_source b3 1k

Xdut vdd 0 en iref vtune b0 b1 b2 b3 outp outn vco_top
Xload outp outn 0 divider_input
