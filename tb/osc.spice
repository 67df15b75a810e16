osc: start-up, frequency, swing, current and oxide stress of the whole macro

.include ../spice/vco_top.spice
.include load/divider_input.spice
.param vdd=1.8 code=7 vtune=1.2

* band bits from the code
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* differential tank capacitance, for a kick of 1 mV
.param ctank_diff={(2.8p+0.068p*code+0.45p*(vtune-0.3))/2}
.param kick_current={1m*ctank_diff/50p}

* supply, reference and tuning as the chip drives them
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Vtune_source vtune_source 0 {vtune}
XRtune vtune_source vtune 0 sky130_fd_pr__res_high_po w=0.35 l=9.2

* enable and band bits through 1 kohm with 100 ps edges
Ven en_source 0 PULSE(0 {vdd} 0 100p 100p 1 2)
Ren en_source en 1k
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

* 1 mV differential kick into the tank at 10 ns
Ikick xdut.tankn xdut.tankp PULSE(0 {kick_current} 10n 1p 1p 50p 1)

.control
set num_threads=1
set filetype=binary
tran 5p 250n 0 10p
write osc.raw
echo "tran done"
.endc
.end
