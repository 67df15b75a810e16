negr: small-signal negative conductance over tank loss

.include ../spice/vco_top.spice
.include load/divider_input.spice
.param vdd=1.8 code=15 vtune=1.5

* band bits from the code
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* supply, reference and tuning as the chip drives them
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1meg
Vtune_source vtune_source 0 {vtune}
XRtune vtune_source vtune 0 sky130_fd_pr__res_high_po w=0.35 l=9.2

* enabled, band bits through 1 kohm
Ven en_source 0 {vdd}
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
