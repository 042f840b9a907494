trim DAC transfer, weights over the iout range, supply current and iout capacitance

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* REFERENCE CURRENT AND OUTPUT HOLD
iref ibias 0 10u
vout iout 0 dc 0.77 ac 1
hsense sense 0 vout 1

* CODE TO BITS THROUGH KIT BUFFERS
vcode code 0 dc 32
bbit0 level0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
bbit1 level1 0 v = {vdd}*(floor((floor(v(code)+0.5))/2) - 2*floor((floor(v(code)+0.5))/4))
bbit2 level2 0 v = {vdd}*(floor((floor(v(code)+0.5))/4) - 2*floor((floor(v(code)+0.5))/8))
bbit3 level3 0 v = {vdd}*(floor((floor(v(code)+0.5))/8) - 2*floor((floor(v(code)+0.5))/16))
bbit4 level4 0 v = {vdd}*(floor((floor(v(code)+0.5))/16) - 2*floor((floor(v(code)+0.5))/32))
bbit5 level5 0 v = {vdd}*(floor((floor(v(code)+0.5))/32) - 2*floor((floor(v(code)+0.5))/64))
xr0 level0 a0 0 sky130_fd_pr__res_high_po w=0.69 l=2
xr1 level1 a1 0 sky130_fd_pr__res_high_po w=0.69 l=2
xr2 level2 a2 0 sky130_fd_pr__res_high_po w=0.69 l=2
xr3 level3 a3 0 sky130_fd_pr__res_high_po w=0.69 l=2
xr4 level4 a4 0 sky130_fd_pr__res_high_po w=0.69 l=2
xr5 level5 a5 0 sky130_fd_pr__res_high_po w=0.69 l=2
xb0 a0 0 0 vdig vdig d0 sky130_fd_sc_hd__buf_2
xb1 a1 0 0 vdig vdig d1 sky130_fd_sc_hd__buf_2
xb2 a2 0 0 vdig vdig d2 sky130_fd_sc_hd__buf_2
xb3 a3 0 0 vdig vdig d3 sky130_fd_sc_hd__buf_2
xb4 a4 0 0 vdig vdig d4 sky130_fd_sc_hd__buf_2
xb5 a5 0 0 vdig vdig d5 sky130_fd_sc_hd__buf_2

* DAC
xdac d0 d1 d2 d3 d4 d5 ibias iout vdd 0 trim_dac

.control
set num_threads=1
save vout#branch vdd#branch sense

set worst_inl = 0
set worst_dnl = 0
set worst_drift = 0
set worst_zero = 0

foreach hold 0.77 0.55 1.0
  alter vout dc = $hold
  dc vcode 0 63 1

  * vout#branch is the current that the DAC pushes into iout
  let net = vout#branch
  let code = vector(64)
  let unit = (net[63] - net[0])/63
  let inl = vecmax(abs(net - net[0] - unit*code))/unit
  let dnl = vecmax(abs((net[1,63] - net[0,62])/unit - 1))
  if unit < 1e-7
    let inl = 999
    let dnl = 999
  end
  let zero = abs(net[32])*1e6
  let unit_ua = unit*1e6
  let code0 = net[0]*1e6
  let code31 = net[31]*1e6
  let code32 = net[32]*1e6
  let code33 = net[33]*1e6
  let code63 = net[63]*1e6
  let supply = vecmax(abs(vdd#branch))*1e6
  echo "iout at $hold V: unit $&unit_ua uA, INL $&inl LSB, DNL $&dnl LSB, code 32 $&code32 uA"
  if $hold = 0.77
    set unit_mid = "$&unit_ua"
    echo "i_code0_ua = $&code0"
    echo "i_code31_ua = $&code31"
    echo "i_code32_ua = $&code32"
    echo "i_code33_ua = $&code33"
    echo "i_code63_ua = $&code63"
    echo "unit_ua = $&unit_ua"
    echo "idd_ua = $&supply"
  else
    let drift = abs(unit_ua/$unit_mid - 1)*100
    if drift > $worst_drift
      set worst_drift = "$&drift"
    end
    if $hold < 0.77
      echo "unit_low_ua = $&unit_ua"
    else
      echo "unit_high_ua = $&unit_ua"
    end
  end
  if inl > $worst_inl
    set worst_inl = "$&inl"
  end
  if dnl > $worst_dnl
    set worst_dnl = "$&dnl"
  end
  if zero > $worst_zero
    set worst_zero = "$&zero"
  end
  destroy all
end

echo "dac_inl_lsb = $worst_inl"
echo "dac_dnl_lsb = $worst_dnl"
echo "unit_drift_pct = $worst_drift"
echo "zero_worst_ua = $worst_zero"

* capacitance on iout at 100 MHz, at both ends and at mid-scale
alter vout dc = 0.77
set worst_cap = 0
foreach setting 0 32 63
  alter vcode dc = $setting
  ac lin 1 100meg 100meg
  let cap = abs(imag(vout#branch))/(2*pi*100e6)*1e15
  if $setting = 32
    set mid_cap = "$&cap"
  end
  if cap > $worst_cap
    set worst_cap = "$&cap"
  end
  destroy all
end
echo "ciout_ff = $worst_cap"
echo "ciout_mid_ff = $mid_cap"

* output current noise at 900 MHz, mid-scale
save all
alter vcode dc = 32
noise v(sense) vout lin 1 900meg 900meg
setplot noise1
let density = onoise_spectrum*1e12
echo "noise_pa = $&density"
.endc

.end
