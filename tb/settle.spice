settle: oscillator and varactor bias over 4 us from enable

.include ../spice/vco_top.spice
.include load/divider_input.spice
.param vdd=1.8 code=7 vtune=1.2

.include drive.spice
.param kick_current={1m*ctank_diff/50p}

* enable through 1 kohm
Ven en_source 0 PULSE(0 {vdd} 0 100p 100p 1 2)
Ren en_source en 1k

* 1 mV differential kick into the tank at 10 ns
Ikick xdut.tankn xdut.tankp PULSE(0 {kick_current} 10n 1p 1p 50p 1)

.save v(outp) v(outn) v(xdut.xvaractor.gatep) v(xdut.xvaractor.gaten) v(xdut.xvaractor.gbias) v(xdut.xvaractor.tune)

.control
set num_threads=1
set filetype=binary
tran 5p 4u 0 10p
write settle.raw
.endc
.end
