tail current, headroom and enable time

* drive supply, reference and enable as the chip does
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 1Meg
Ven en_drive 0 dc {vdd} pulse(0 {vdd} 2n 100p 100p 1u 2u)
Ren en_drive en 1k

* band bits through 1 kohm from the code
.param code=15
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
Vb0 b0_source 0 {vdd*bit0}
Vb1 b1_source 0 {vdd*bit1}
Vb2 b2_source 0 {vdd*bit2}
Vb3 b3_source 0 {vdd*bit3}
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k
Rb3 b3_source b3 1k

* hold the pair's source node
Vtail tail 0 0.7
X1 tail nbias iref en b0 b1 b2 b3 vdd 0 vco_tail

.control
set num_threads=1

* sweep the tail node with en high
dc Vtail 0.3 1.2 0.01
meas dc sink_055 find i(Vtail) at=0.55
meas dc sink_070 find i(Vtail) at=0.7
meas dc sink_090 find i(Vtail) at=0.9
meas dc sink_120 find i(Vtail) at=1.2
let itail_055_ma = -sink_055*1e3
let itail_070_ma = -sink_070*1e3
let itail_090_ma = -sink_090*1e3
let itail_120_ma = -sink_120*1e3
print itail_055_ma itail_070_ma itail_090_ma itail_120_ma

* judge headroom from the port current
let saturation_ratio = sink_055/sink_090
let rout_kohm = 0.5/(sink_070 - sink_120)*1e-3
print saturation_ratio rout_kohm

* read bias levels at 0.55 V
alter Vtail dc=0.55
op
let nbias_v = v(nbias)
let iref_v = v(iref)
let bias_ua = -i(Vdd)*1e6
print nbias_v iref_v bias_ua

* enable from the disabled operating point at 0.7 V
alter Vtail dc=0.7
tran 5p 60n
meas tran en_mid when v(en)={vdd/2} rise=1
meas tran sink_final avg i(Vtail) from=50n to=60n
let at_10ns = en_mid + 10n
meas tran sink_10ns find i(Vtail) at=$&at_10ns
let sink_90 = 0.9*sink_final
meas tran reach_90 when i(Vtail)=$&sink_90 fall=1
meas tran sink_peak min i(Vtail) from=0 to=60n
let itail_10ns_ma = -sink_10ns*1e3
let enable_ratio = sink_10ns/sink_final
let t90_ns = (reach_90 - en_mid)*1e9
let overshoot_pct = (sink_peak/sink_final - 1)*100
print itail_10ns_ma enable_ratio t90_ns overshoot_pct
.endc
.end
