varactor path capacitance, gate swing and oxide stress

.param vt=0.3

* supplies and tuning voltage
Vdd vdd 0 {vdd}
Vss vss 0 0
Vt vtune 0 {vt}

* differential drive, 1 V across the pair in ac and 0.5 V peak a side in transient
Vp tankp 0 dc {vdd} ac 0.5 sin({vdd} 0.5 2.4e9)
Vn tankn 0 dc {vdd} ac -0.5 sin({vdd} -0.5 2.4e9)

X1 tankp tankn vtune vdd vss vco_varactor

.control
set num_threads=1

* divider current
op
let ibias_ua = -i(Vdd)*1e6
print ibias_ua

* per-side path admittance at 2.4 GHz
foreach tune 300 600 900 1200 1500
  alter Vt dc = $tune/1000
  ac lin 1 2.4e9 2.4e9
  let yside = -i(Vp)/0.5
  let cap_pf_vt$tune = imag(yside)/(2*pi*2.4e9)*1e12
  let gpar_us_vt$tune = real(yside)*1e6
  let q_vt$tune = imag(yside)/real(yside)
  print cap_pf_vt$tune gpar_us_vt$tune q_vt$tune
end

* tuning ratio of the path capacitance, 1.5 V against 0.3 V
alter Vt dc = 0.3
ac lin 1 2.4e9 2.4e9
let cap_low = imag(-i(Vp)/0.5)
set cap_at_low = "$&cap_low"
alter Vt dc = 1.5
ac lin 1 2.4e9 2.4e9
let cap_ratio = imag(-i(Vp)/0.5)/$cap_at_low
print cap_ratio

* steepest slope over 0.3 to 1.5 V in 25 mV steps
* Loop state is kept in shell variables, since each ac run opens a new plot.
set steepest = 0
set steep_at = 0
set previous = 0
set index = 0
repeat 49
  let tune = 0.3 + $index*0.025
  alter Vt dc = $&tune
  ac lin 1 2.4e9 2.4e9
  let cap = imag(-i(Vp)/0.5)/(2*pi*2.4e9)
  let delta = abs(cap - $previous)/0.025
  if $index > 0
    if delta > $steepest
      set steepest = "$&delta"
      let middle = 0.3 + ($index - 0.5)*0.025
      set steep_at = "$&middle"
    end
  end
  set previous = "$&cap"
  let next = $index + 1
  set index = "$&next"
end
let dcdv_max_pf_per_v = $steepest*1e12
let vtune_steepest = $steep_at
print dcdv_max_pf_per_v vtune_steepest

* large-signal stress at both ends of the tuning range
foreach tune 300 1500
  alter Vt dc = $tune/1000
  tran 2p 6n 2n
  let vgb = v(vdd) - v(x1.gatep)
  let vgs = v(x1.gatep) - v(x1.tune)
  let gate_swing_v_vt$tune = (vecmax(v(x1.gatep)) - vecmin(v(x1.gatep)))/2
  let vgb_max_v_vt$tune = vecmax(abs(vgb))
  let vgs_max_v_vt$tune = vecmax(abs(vgs))
  let junction_margin_v_vt$tune = vecmin(v(vdd) - v(x1.tune))
  let tune_ripple_mv_vt$tune = (vecmax(v(x1.tune)) - vecmin(v(x1.tune)))/2*1e3
  print gate_swing_v_vt$tune vgb_max_v_vt$tune vgs_max_v_vt$tune junction_margin_v_vt$tune tune_ripple_mv_vt$tune
end
.endc
.end
