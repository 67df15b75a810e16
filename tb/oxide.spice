oxide: gate-oxide voltage of the enabled macro in steady oscillation

.include ../spice/vco_top.spice
.include load/divider_input.spice
.param code=0 vtune=0.3 kick_volts=1.0

.include drive.spice
.param kick_current={kick_volts*ctank_diff/50p}

* enable through 1 kohm
Ven en_source 0 {vdd}
Ren en_source en 1k

* kick of about the final differential swing at the start
Ikick xdut.tankn xdut.tankp PULSE(0 {kick_current} 0 1p 1p 50p 1)

.control
set num_threads=1
set filetype=binary
tran 5p 40n 0 10p
write oxide_nodes.raw
.endc
.end
