* trap block bench

* supplies: one per trap for its own current, one for the node networks and references
vdd24 vdd24 0 {vdd}
vdd52 vdd52 0 {vdd}
vnet vnet 0 {vdd}

* node D as the gain stage presents it: load coil and 80 ohm from vdd
xl24 vnet n24 coil_q10 l=2n
rl24 n24 d24 80
xl52 vnet n52 coil_q10 l=2n
rl52 n52 d52 80

* ac probe current into D, and a 0 V source to read the trap current
iin24 0 d24 dc 0 ac 1
iin52 0 d52 dc 0 ac 1
vm24 d24 t24 0
vm52 d52 t52 0

* reference currents from the bias block's mirror
ir24 vnet ir24 50u
ro24 vnet ir24 1meg
ir52 vnet ir52 50u
ro52 vnet ir52 1meg

* code pins through 1 kohm
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 {vdd}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

xt24 t24 b0 b1 b2 b3 ir24 vdd24 0 trap24
xt52 t52 b0 b1 b2 b3 ir52 vdd52 0 trap52

.include $ROOT/ip/trap24.sp
.include $ROOT/ip/trap52.sp

.control
set num_threads=1
let f24 = vector(16)
let f52 = vector(16)
let k = 0
* headroom at code 8: vds - vdsat, vdsat as PSP's vdss at the operating point
echo "trap bench: operating point at code 8"
save all
foreach t 24 52
  foreach d p0 p4 pa pc m5
    save @n.xt{$t}.xai.x{$d}.nsg13_lv_pmos[ids] @n.xt{$t}.xai.x{$d}.nsg13_lv_pmos[vds] @n.xt{$t}.xai.x{$d}.nsg13_lv_pmos[vdss]
  end
  foreach d mc ms m4 m6 md m7
    save @n.xt{$t}.xai.x{$d}.nsg13_lv_nmos[ids] @n.xt{$t}.xai.x{$d}.nsg13_lv_nmos[vds] @n.xt{$t}.xai.x{$d}.nsg13_lv_nmos[vdss]
  end
end
op
let vmin = 1000
foreach t 24 52
  foreach d p0 p4 pa pc m5
    let id = 1e6 * abs(@n.xt{$t}.xai.x{$d}.nsg13_lv_pmos[ids])
    let mg = 1e3 * (abs(@n.xt{$t}.xai.x{$d}.nsg13_lv_pmos[vds]) - abs(@n.xt{$t}.xai.x{$d}.nsg13_lv_pmos[vdss]))
    echo "id_{$t}_{$d}_ua = $&id"
    echo "vmargin_{$t}_{$d}_mv = $&mg"
    if mg < vmin
      let vmin = mg
    end
  end
  foreach d mc ms m4 m6 md m7
    let id = 1e6 * abs(@n.xt{$t}.xai.x{$d}.nsg13_lv_nmos[ids])
    let mg = 1e3 * (abs(@n.xt{$t}.xai.x{$d}.nsg13_lv_nmos[vds]) - abs(@n.xt{$t}.xai.x{$d}.nsg13_lv_nmos[vdss]))
    echo "id_{$t}_{$d}_ua = $&id"
    echo "vmargin_{$t}_{$d}_mv = $&mg"
    if mg < vmin
      let vmin = mg
    end
  end
end
echo "vmargin_min_mv = $&vmin"
let vtmp = v(vdd24)
set vsup = "$&vtmp"

* sweep the codes
setplot const
while k < 16
  let bit0 = k % 2
  let bit1 = floor(k / 2) % 2
  let bit2 = floor(k / 4) % 2
  let bit3 = floor(k / 8) % 2
  alter vb0 dc = $&bit0 * $vsup
  alter vb1 dc = $&bit1 * $vsup
  alter vb2 dc = $&bit2 * $vsup
  alter vb3 dc = $&bit3 * $vsup
  echo "trap bench: code $&k"

  * supply current at the ends and the middle of the code range
  set kk = "$&k"
  if $kk = 0 | $kk = 8 | $kk = 15
    op
    let it24 = -1e3 * i(vdd24)
    let it52 = -1e3 * i(vdd52)
    echo "idd_24_ma_c$&k = $&it24"
    echo "idd_52_ma_c$&k = $&it52"
  end

  * trap impedance; z is the trap from D, zd the whole node, ai the inductor
  ac dec 200 0.5e9 20e9
  let z24 = v(d24) / i(vm24)
  let z52 = v(d52) / i(vm52)
  let zd24 = v(d24)
  let zd52 = v(d52)
  let ai24 = v(xt24.a) / i(vm24)
  let ai52 = v(xt52.a) / i(vm52)
  let x24 = imag(z24)
  let x52 = imag(z52)
  let r24 = real(z24)
  let r52 = real(z52)
  let rd24 = real(zd24)
  let rd52 = real(zd52)
  let m24 = mag(z24)
  let m52 = mag(z52)
  let xa24 = imag(ai24)
  let xa52 = imag(ai52)
  let ra24 = real(ai24)
  let ra52 = real(ai52)
  let xc24 = imag(z24 - ai24)
  let xc52 = imag(z52 - ai52)
  meas ac f0a find frequency when x24=0 cross=1
  meas ac f0b find frequency when x52=0 cross=1
  meas ac rda min rd24 from=0.5e9 to=15e9
  meas ac rdb min rd52 from=0.5e9 to=15e9
  meas ac rta min r24 from=0.5e9 to=15e9
  meas ac rtb min r52 from=0.5e9 to=15e9
  meas ac deptha find r24 at=$&f0a
  meas ac depthb find r52 at=$&f0b
  set fa = "$&f0a"
  set fb = "$&f0b"
  echo "f0_24_c$&k = $&f0a"
  echo "f0_52_c$&k = $&f0b"
  echo "rf0_24_c$&k = $&deptha"
  echo "rf0_52_c$&k = $&depthb"
  echo "re_d24_min_c$&k = $&rda"
  echo "re_d52_min_c$&k = $&rdb"
  echo "re_t24_min_c$&k = $&rta"
  echo "re_t52_min_c$&k = $&rtb"

  * inductor and trap cap at the notch
  if $kk = 8
    meas ac la find xa24 at=$&f0a
    meas ac ra find ra24 at=$&f0a
    meas ac lb find xa52 at=$&f0b
    meas ac rb find ra52 at=$&f0b
    meas ac cta find xc24 at=$&f0a
    meas ac ctb find xc52 at=$&f0b
    meas ac cpa find xa24 at=19e9
    meas ac cpb find xa52 at=19e9
    let l24 = 1e9 * la / (2 * pi * f0a)
    let l52 = 1e9 * lb / (2 * pi * f0b)
    echo "l_24_nh = $&l24"
    echo "l_52_nh = $&l52"
    echo "x0_24_ohm = $&la"
    echo "x0_52_ohm = $&lb"
    echo "r_24_ohm = $&ra"
    echo "r_52_ohm = $&rb"
    let q24 = la / ra
    let q52 = lb / rb
    echo "q_24 = $&q24"
    echo "q_52 = $&q52"
    let c24 = -1e15 / (2 * pi * f0a * cta)
    let c52 = -1e15 / (2 * pi * f0b * ctb)
    echo "c_24_ff = $&c24"
    echo "c_52_ff = $&c52"
    let cp24 = -1e15 / (2 * pi * 19e9 * cpa)
    let cp52 = -1e15 / (2 * pi * 19e9 * cpb)
    echo "cport_24_ff = $&cp24"
    echo "cport_52_ff = $&cp52"
  end

  * keep f0 in the const plot; a failed meas above leaves fa empty and stops the run
  setplot const
  destroy all
  let f24[k] = $fa
  let f52[k] = $fb
  let k = k + 1
end

* tuning figures
let s24 = vector(15)
let s52 = vector(15)
let j = 0
while j < 15
  let s24[j] = 100 * (f24[j + 1] / f24[j] - 1)
  let s52[j] = 100 * (f52[j + 1] / f52[j] - 1)
  let j = j + 1
end
let st24 = vecmax(s24)
let st52 = vecmax(s52)
let mo24 = vecmin(s24)
let mo52 = vecmin(s52)
let lo24 = 100 * (f24[0] / f24[8] - 1)
let hi24 = 100 * (f24[15] / f24[8] - 1)
let lo52 = 100 * (f52[0] / f52[8] - 1)
let hi52 = 100 * (f52[15] / f52[8] - 1)
echo "step_max_24_pct = $&st24"
echo "step_max_52_pct = $&st52"
echo "step_min_24_pct = $&mo24"
echo "step_min_52_pct = $&mo52"
echo "range_lo_24_pct = $&lo24"
echo "range_hi_24_pct = $&hi24"
echo "range_lo_52_pct = $&lo52"
echo "range_hi_52_pct = $&hi52"
.endc
.end
