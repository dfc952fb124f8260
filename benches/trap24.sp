* trap24 small-signal sweep over the codes

.param code_nom=8 qmin=30

.include $ROOT/benches/trap_node.sp
.include $ROOT/ip/trap24.sp

* trap under test, and a stand-in for trap52's DAC reference
xt t b0 b1 b2 b3 ir24 vddt 0 trap24
xref52 ir52 ir52 0 0 sg13_lv_nmos w=2u l=1u

* bench settings as node voltages, read by the control block
vset_code pcode 0 {code_nom}
vset_qmin pqmin 0 {qmin}

.control
set num_threads=1
let target = 2.44e9

* read the settings and the supply
op
let vtmp = v(vddt)
let stmp = v(pcode)
set cnom = "$&stmp"
let stmp = v(pqmin)
set sqmin = "$&stmp"
set vsup = "$&vtmp"
setplot const
let codenom = $cnom
let qmin = $sqmin
echo "trap24 bench: supply $vsup V, nominal code $cnom"
echo "qmin = $&qmin"
echo "f0_target_ghz = 2.44"

* results kept across the code sweep
let f0 = vector(16) * 0
let found = vector(16) * 0
let r0 = vector(16) * 0
let x0 = vector(16) * 0
let redmin = vector(16) * 0

let k = 0
while k < 16
  setplot const
  let bit0 = k % 2
  let bit1 = floor(k / 2) % 2
  let bit2 = floor(k / 4) % 2
  let bit3 = floor(k / 8) % 2
  alter vb0 dc = $&bit0 * $vsup
  alter vb1 dc = $&bit1 * $vsup
  alter vb2 dc = $&bit2 * $vsup
  alter vb3 dc = $&bit3 * $vsup
  set kk = "$&k"
  echo "trap24 bench: code $kk"
  * trap and node impedance; z is the trap from D, zd the node with it, zn the node without it
  ac dec 400 0.3e9 30e9
  let n = length(frequency)
  let fr = real(frequency)
  let z = v(d) / i(vm)
  let zd = v(d)
  let zn = 1 / (1 / zd - 1 / z)
  let zai = v(xt.a) / i(vm)
  let xt = imag(z)

  * current line: the trap's peak current at 4 GHz for node D's 0.3 V swing budget
  let zmag = mag(z)
  meas ac zm4 find zmag at=4e9
  let ipk = 1e6 * 0.3 / zm4
  echo "ipk4g_c{$kk}_ua = $&ipk"

  * trap cap reactance, reactance slope (w/2)dX/dw and the port susceptance
  let xcv = imag(z - zai)
  let slv = fr / 2 * deriv(xt)
  let ba = imag(1 / zai)

  * notch: first rise of the trap reactance through zero; a step of the reactance
  * above 200 ohm is the self-resonance pole, not a notch
  let xa = xt[0, n - 2]
  let xb = xt[1, n - 1]
  let cr = (xa lt 0) and (xb ge 0) and (abs(xb - xa) lt 200)
  let idx = vector(n - 1)
  let key = cr * idx + (1 - cr) * 1e9
  let i0 = vecmin(key)

  * least real part of node D, 0.5 to 15 GHz
  let msk = (fr ge 0.5e9) and (fr le 15e9)
  let rdv = real(zd) + (1 - msk) * 1e12
  let rdm = vecmin(rdv)
  let ird = vecmin((rdv gt rdm) * 1e9 + vector(n))
  let frd = 1e-9 * fr[ird]
  let const.redmin[k] = rdm
  echo "red_min_c{$kk}_ohm = $&rdm"
  echo "red_min_c{$kk}_ghz = $&frd"

  if i0 lt 1e9
    let fa = fr[i0]
    let fb = fr[i0 + 1]
    let w = - xa[i0] / (xb[i0] - xa[i0])
    let fz = fa + w * (fb - fa)
    let wz = 2 * pi * fz
    let rz = real(z[i0]) + w * (real(z[i0 + 1]) - real(z[i0]))
    let xcap = xcv[i0] + w * (xcv[i0 + 1] - xcv[i0])
    let ccz = -1 / (wz * xcap)
    let xz = 1 / (wz * ccz)
    let qz = xz / rz
    let slz = slv[i0] + w * (slv[i0 + 1] - slv[i0])
    let mnz = mag(zn[i0]) + w * (mag(zn[i0 + 1]) - mag(zn[i0]))
    let rnz = real(zn[i0]) + w * (real(zn[i0 + 1]) - real(zn[i0]))
    let fg = 1e-9 * fz
    let const.f0[k] = fz
    let const.found[k] = 1
    let const.r0[k] = rz
    let const.x0[k] = xz
    echo "notch_found_c{$kk} = 1"
    echo "f0_c{$kk}_ghz = $&fg"
    echo "r0_c{$kk}_ohm = $&rz"
    echo "zd_c{$kk}_ohm = $&mnz"
    echo "rd_c{$kk}_ohm = $&rnz"
    echo "x0_c{$kk}_ohm = $&xz"
    echo "q_c{$kk} = $&qz"
    echo "slope_c{$kk}_ohm = $&slz"

    * find the self-resonance as the port susceptance rising through zero above f0
    * The susceptance passes zero smoothly where a nearly lossless pole makes
    * the reactance jump between two points. None below 30 GHz is a result.
    let bl = ba[0, n - 2]
    let bh = ba[1, n - 1]
    let up = (bl lt 0) and (bh ge 0) and (idx gt i0)
    let js = vecmin(up * idx + (1 - up) * 1e9)
    let self_found = js lt 1e9
    echo "f_self_found_c{$kk} = $&self_found"
    if self_found > 0
      let fself = fr[js] + (fr[js + 1] - fr[js]) * bl[js] / (bl[js] - bh[js])
      let fsg = 1e-9 * fself
      echo "f_self_c{$kk}_ghz = $&fsg"
    end

    * inductor, trap cap and port capacitance at the nominal code
    if $kk = $cnom
      let lz = 1e9 * xz / wz
      let cz = 1e15 * ccz
      let slope_ratio = slz / xz
      let i19 = vecmin((fr lt 19e9) * 1e9 + idx)
      let cp = -1e15 / (2 * pi * fr[i19] * imag(zai[i19]))
      let wlo = xz / 80
      let whi = xz / const.qmin
      echo "l_nh = $&lz"
      echo "c_ff = $&cz"
      echo "cport_ff = $&cp"
      echo "x0_ohm = $&xz"
      echo "r0_ohm = $&rz"
      echo "q = $&qz"
      echo "win_lo_ohm = $&wlo"
      echo "win_hi_ohm = $&whi"
      echo "zd_f0_ohm = $&mnz"
      echo "rd_f0_ohm = $&rnz"
      echo "slope_ohm = $&slz"
      echo "slope_ratio = $&slope_ratio"
      echo "f_self_found = $&self_found"
      if self_found > 0
        let self_ratio = fself / fz
        echo "f_self_ghz = $&fsg"
        echo "f_self_ratio = $&self_ratio"
      end
    end
  else
    echo "notch_found_c{$kk} = 0"
  end

  * node D without the trap, and the trap's droop at the band points, nominal code
  if $kk = $cnom
    let i244 = vecmin((fr lt 2.44e9) * 1e9 + idx)
    let i310 = vecmin((fr lt 3.1e9) * 1e9 + idx)
    let i400 = vecmin((fr lt 4.0e9) * 1e9 + idx)
    let i480 = vecmin((fr lt 4.8e9) * 1e9 + idx)
    let rd244 = real(zn[i244])
    let xd244 = imag(zn[i244])
    let dr31 = 20 * log10(mag(zd[i310] / zn[i310]))
    let dr40 = 20 * log10(mag(zd[i400] / zn[i400]))
    let dr48 = 20 * log10(mag(zd[i480] / zn[i480]))
    let rnm = vecmin(real(zn) + (1 - msk) * 1e12)
    echo "ren_min_ohm = $&rnm"
    echo "rd_2g44_ohm = $&rd244"
    echo "xd_2g44_ohm = $&xd244"
    echo "droop_3g1_db = $&dr31"
    echo "droop_4g_db = $&dr40"
    echo "droop_4g8_db = $&dr48"
  end

  * keep the notch against the band at every code, for the best code's suppression
  let sup244 = -20 * log10(mag(zd[vecmin((fr lt 2.44e9) * 1e9 + idx)] / zn[vecmin((fr lt 2.44e9) * 1e9 + idx)]))
  let ib1 = vecmin((fr lt 2.40e9) * 1e9 + idx)
  let ib2 = vecmin((fr lt 2.48e9) * 1e9 + idx)
  let bmsk = (idx ge ib1) and (idx le ib2 + 1)
  let supr = -20 * log10(mag(zd / zn))
  let supb = vecmin(supr[0, n - 2] + (1 - bmsk) * 1e6)
  echo "sup_2g44_c{$kk}_db = $&sup244"
  echo "sup_band_c{$kk}_db = $&supb"

  setplot const
  destroy all
  let k = k + 1
end

* loss window and node real part over every code
let nf = mean(found) * 16
echo "notch_codes = $&nf"
let rdall = vecmin(redmin)
echo "red_min_ohm = $&rdall"
let mlo = vecmin(found * (r0 - x0 / 80) + (1 - found) * 1e6)
let mhi = vecmin(found * (x0 / qmin - r0) + (1 - found) * 1e6)
echo "win_lo_margin_ohm = $&mlo"
echo "win_hi_margin_ohm = $&mhi"

* tuning figures, only with a notch at every code
if nf = 16
  let steps = 100 * (f0[1, 15] / f0[0, 14] - 1)
  let smax = vecmax(steps)
  let smin = vecmin(steps)
  let rlo = 100 * (f0[0] / target - 1)
  let rhi = 100 * (f0[15] / target - 1)
  let spl = 100 * (target / f0[1] - 1)
  let sph = 100 * (f0[14] / target - 1)
  let enom = 100 * (f0[codenom] / target - 1)
  let err = abs(f0 / target - 1)
  let kbest = 0
  let kk2 = 0
  while kk2 < 16
    if err[kk2] = vecmin(err)
      let kbest = kk2
    end
    let kk2 = kk2 + 1
  end
  let ebest = 100 * (f0[kbest] / target - 1)
  echo "step_max_pct = $&smax"
  echo "step_min_pct = $&smin"
  echo "range_lo_pct = $&rlo"
  echo "range_hi_pct = $&rhi"
  echo "spare_lo_pct = $&spl"
  echo "spare_hi_pct = $&sph"
  echo "f0_nom_err_pct = $&enom"
  echo "code_best = $&kbest"
  echo "f0_best_err_pct = $&ebest"
end
.endc
.end
