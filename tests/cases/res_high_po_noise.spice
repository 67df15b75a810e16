res_high_po thermal noise

.include header.spice

* one resistor of about 10 kohm, its value read from a 1 uA bias
Vreturn return 0 dc 0 ac 1
XR1 top return 0 sky130_fd_pr__res_high_po w=0.35 l=9.2
Iread 0 top 1u

* KLU breaks .noise
.options sparse

.control
set num_threads=1
set sqrnoise
op
let resistance_ohm = v(top)/1u
print resistance_ohm
noise v(top) Vreturn lin 1 1meg 1meg 1
let noise_v2_per_hz = onoise_spectrum
print noise_v2_per_hz
.endc
.end
