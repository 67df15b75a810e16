negr: small-signal negative conductance over tank loss

.include ../spice/vco_top.spice
.include load/divider_input.spice
.param vdd=1.8 code=15 vtune=1.5

.include drive.spice

* enable through 1 kohm
Ven en_source 0 {vdd}
Ren en_source en 1k

* differential probe across the tank
Iprobe xdut.tankn xdut.tankp dc 0 ac 1

.control
set num_threads=1
op
ac lin 801 1.5g 3.5g

* split the pair from the rest of the tank at the pair's wiring resistors
let vd = v(xdut.tankp) - v(xdut.tankn)
let rwire = @r.xdut.rwire_pair_p[resistance]
let ipair = ((v(xdut.tankp) - v(xdut.pairp)) - (v(xdut.tankn) - v(xdut.pairn)))/(2*rwire)
let yall = 1/vd
let ypair = ipair/vd
let yrest = yall - ypair
let bwhole = imag(yall)
let gpair = real(ypair)
let gtank = real(yrest)

* take both at the resonance of the whole tank
meas ac f0 when bwhole=0 cross=1
meas ac gpair_f0 find gpair at=f0
meas ac gtank_f0 find gtank at=f0
let gm_ratio = -gpair_f0/gtank_f0
let f0_ghz = f0/1e9
let gpair_ms = gpair_f0*1e3
let gtank_ms = gtank_f0*1e3
print f0_ghz gpair_ms gtank_ms gm_ratio

* inductor's own share of the tank loss, from its series resistors
let rseries = @r.xdut.xtank.r1[resistance]
let pinductor = (mag(v(xdut.xtank.mid_p) - v(vdd))^2 + mag(v(vdd) - v(xdut.xtank.mid_n))^2)/rseries
let ginductor = pinductor/mag(vd)^2
meas ac ginductor_f0 find ginductor at=f0
let ginductor_ms = ginductor_f0*1e3
let other_loss_pct = (gtank_f0/ginductor_f0 - 1)*100
print ginductor_ms other_loss_pct

* share of the tank loss in the bank and varactor wiring
let rbank = @r.xdut.rwire_bank_p[resistance]
let rvaractor = @r.xdut.rwire_varactor_p[resistance]
let pbank = (mag(v(xdut.tankp) - v(xdut.bankp))^2 + mag(v(xdut.tankn) - v(xdut.bankn))^2)/rbank
let pvaractor = (mag(v(xdut.tankp) - v(xdut.varp))^2 + mag(v(xdut.tankn) - v(xdut.varn))^2)/rvaractor
let wiring_share = (pbank + pvaractor)/(gtank*mag(vd)^2)
meas ac wiring_share_f0 find wiring_share at=f0
let wiring_pct = wiring_share_f0*100
print wiring_pct
.endc
.end
