band bank capacitance and switch bias

.param bit0=0 bit1=0 bit2=0 bit3=0

* supplies and band code
Vdd vdd 0 {vdd}
Vss vss 0 0
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}

* differential drive, 1 V across the bank in ac and 0.5 V peak a side in transient
Vp tankp 0 dc {vdd} ac 0.5 sin({vdd} 0.5 2.4e9)
Vn tankn 0 dc {vdd} ac -0.5 sin({vdd} -0.5 2.4e9)

X1 tankp tankn b0 b1 b2 b3 vdd vss vco_bank

.control
set num_threads=1

* sweep the band code
foreach code 0 1 7 15
  if $code = 1
    alterparam bit0 = 1
  end
  if $code = 7
    alterparam bit1 = 1
    alterparam bit2 = 1
  end
  if $code = 15
    alterparam bit3 = 1
  end
  reset

  * bias current and the LSB unit's switch node, off at code 0 and on from code 1
  op
  let ibias_ua_code$code = -i(Vdd)*1e6
  print ibias_ua_code$code
  if $code = 0
    let vnode_off = v(x1.xu0.a)
    print vnode_off
  end
  if $code = 1
    let vnode_on = v(x1.xu0.a)
    print vnode_on
  end

  * admittance of one side at 2.4 GHz
  ac lin 1 2.4e9 2.4e9
  let yside = -i(Vp)/0.5
  let cap_pf_code$code = imag(yside)/(2*pi*2.4e9)*1e12
  let gpar_us_code$code = real(yside)*1e6
  let q_code$code = imag(yside)/real(yside)
  print cap_pf_code$code gpar_us_code$code q_code$code
  if $code = 0
    set cap_code0 = "$&cap_pf_code0"
  end
  if $code = 15
    let step_ff_lsb = (cap_pf_code15 - $cap_code0)/15*1e3
    print step_ff_lsb
  end

  * switch stress of the LSB unit in steady swing, off at code 0 and on at code 15
  if $code = 0 or $code = 15
    tran 2p 5n 3n
    let gate = v(x1.gate0)
    let drain = v(x1.xu0.a)
    let source = v(x1.xu0.b)
    let channel = abs(gate - drain)
    let channel = channel*(channel ge abs(gate - source)) + abs(gate - source)*(channel lt abs(gate - source))
    let vgd_max_v_code$code = vecmax(channel)
    let vgb_max_v_code$code = vecmax(abs(gate))
    print vgd_max_v_code$code vgb_max_v_code$code
    let node_min_v_code$code = min(vecmin(drain), vecmin(source))
    let node_swing_v_code$code = (vecmax(drain) - vecmin(drain))/2
    print node_min_v_code$code node_swing_v_code$code
  end
end
.endc
.end
