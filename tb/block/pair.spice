cross-coupled pair, transconductance and drain node capacitance

* drains and gates at vdd, drain currents through 0 V sources
Vdd vdd 0 {vdd}
Vdp vdd tankp dc 0 ac 0
Vdn vdd tankn dc 0 ac 0
Vgp gatep vdd dc 0 ac 0.5
Vgn gaten vdd dc 0 ac 0.5 180

* tail current sink, 2.25 mA a device
Itail tail 0 4.5m

X1 tankp tankn gatep gaten tail 0 vco_pair

.control
set num_threads=1

* bias
op
let id_ma = i(Vdp)*1e3
let tail_v = v(tail)
print id_ma tail_v

* transconductance of one device, 1 V across the gates
ac lin 1 10e6 10e6
let gm_ms = abs(real(i(Vdp)))/0.5*1e3
print gm_ms

* admittance of the tankp node at 2.4 GHz, every other port at ac ground
alter @Vgp[acmag] = 0
alter @Vgn[acmag] = 0
alter @Vdp[acmag] = 1
ac lin 1 2.4e9 2.4e9
let ynode = i(Vdp)/v(tankp)
let cnode_ff = abs(imag(ynode))/(2*pi*2.4e9)*1e15
let gnode_us = real(ynode)*1e6
print cnode_ff gnode_us
.endc
.end
