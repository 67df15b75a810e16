noise: tuning-port and varactor gate noise at 1 MHz

.include ../spice/vco_top.spice
.include load/divider_input.spice
.param vdd=1.8 code=7 vtune=1.2

.include drive.spice

* KLU, which the sign-off's option line may turn on, breaks .noise
.options sparse

* enable through 1 kohm
Ven en_source 0 {vdd}
Ren en_source en 1k

* The bench's own 10 kohm tuning feed is shorted, so that only the macro's noise is counted.
Vtune_direct vtune vtune_source 0

.control
set num_threads=1
op
alter Vtune_source ac = 1

* tune node
noise v(xdut.xvaractor.tune) Vtune_source lin 1 1meg 1meg
let tune_nv = onoise_spectrum*1e9
print tune_nv

* one varactor gate, and the two gates against each other
noise v(xdut.xvaractor.gatep) Vtune_source lin 1 1meg 1meg
let gate_nv = onoise_spectrum*1e9
print gate_nv
noise v(xdut.xvaractor.gatep, xdut.xvaractor.gaten) Vtune_source lin 1 1meg 1meg
let gate_diff_nv = onoise_spectrum*1e9
print gate_diff_nv

* gate bias node, which both gates follow
noise v(xdut.xvaractor.gbias) Vtune_source lin 1 1meg 1meg
let gbias_nv = onoise_spectrum*1e9
print gbias_nv
.endc
.end
