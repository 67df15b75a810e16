freq: steady frequency of the enabled macro, for trim, bands and drift

.include ../spice/vco_top.spice
.include load/divider_input.spice
.param code=7 vtune=0.9

.include drive.spice

* kick of about the final differential amplitude
.param kick_current={0.6*ctank_diff/50p}

* enable through 1 kohm
Ven en_source 0 {vdd}
Ren en_source en 1k

* kick into the tank at the start
Ikick xdut.tankn xdut.tankp PULSE(0 {kick_current} 0 1p 1p 50p 1)

.save v(outp) v(outn)

.control
set num_threads=1
set filetype=binary
tran 5p 25n 0 10p
write freq.raw
.endc
.end
