* trap24 block testbench

.param code_nom=8 qmin=30 swing=0 margins=0

* supplies, one of them for the trap alone
vdd vdd 0 {vdd}
vdd24 vdd24 0 {vdd}
vdd24l vdd24l 0 {vdd}

* reference current as in the harness, through the bias block
iref vdd iref 100u
riref vdd iref 200k
xbias iref vb1 vcas ir24 ir52 vbsf vdd 0 bias
xwire_ir24 ir24 0 cparasitic c=2f

* stand-in for trap52's DAC reference
xref52 ir52 ir52 0 0 sg13_lv_nmos w=2u l=1u

* node D as the gain stage presents it, source quiet
vrf rfs 0 dc 0
rrf rfs rfin 50
xmatch rfin g 0 inmatch
xstage g d vb1 vcas vdd 0 gainstage
xdrv d out vbsf vdd 0 sfdrv
xwire_g g 0 cparasitic c=4f
xwire_d d 0 cparasitic c=15f
xwire_out out 0 cparasitic c=8f
cmix out 0 200f
rmix out 0 2k

* probe current into D and the trap current
iin 0 d dc 0 ac 1
vm d t 0
xt t b0 b1 b2 b3 ir24 vdd24 0 trap24

* inductor copy with its own bias block and DAC, port driven through 10 pF
* The swing figures come from this copy, because a drive at the trap's own D
* would ring at the notch for tens of ns before it settles.
irefl vdd irefl 100u
rirefl vdd irefl 200k
xbiasl irefl vb1l vcasl ir24l ir52l vbsfl vdd 0 bias
xwire_ir24l ir24l 0 cparasitic c=2f
xrefl52 ir52l ir52l 0 0 sg13_lv_nmos w=2u l=1u
xdacl itl ir24l b0 b1 b2 b3 vdd24l 0 tdac
xail al itl vdd24l 0 ai24
vdrv dl 0 dc 0 ac 0 sin(0 0 1e9)
cdrv dl dl2 10p
vml dl2 al 0

* code pins through 1 kohm
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 {vdd}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

* bench settings as node voltages, read by the control block
vset_code pcode 0 {code_nom}
vset_qmin pqmin 0 {qmin}
vset_swing pswing 0 {swing}
vset_margins pmargins 0 {margins}

.include $ROOT/ip/gainstage.sp
.include $ROOT/ip/trap24.sp

.control
set num_threads=1
set pdevs = ( p0 p4 pa pc m5 )
set ndevs = ( mc mcs ms m4 m6 md m7 )
set ddevs = ( bm bc )
let target = 2.44e9

* read the settings and the supply
op
let vtmp = v(vdd24)
let stmp = v(pcode)
set cnom = "$&stmp"
let stmp = v(pqmin)
set sqmin = "$&stmp"
let stmp = v(pswing)
set sswing = "$&stmp"
let stmp = v(pmargins)
set smargins = "$&stmp"
set vsup = "$&vtmp"
setplot const
let codenom = $cnom
let qmin = $sqmin
let doswing = $sswing
let domargins = $smargins
echo "trap24 bench: supply $vsup V, nominal code $cnom"
echo "qmin = $&qmin"
echo "f0_target_ghz = 2.44"

* results kept across the code sweep
let f0 = vector(16) * 0
let found = vector(16) * 0
let r0 = vector(16) * 0
let x0 = vector(16) * 0
let redmin = vector(16) * 0
let vmin = vector(30) * 0 + 1e6
let ccap = 0
let fl = 0
let slope = 0
let xcf0 = 0
let cnomf = 0
let zr = 0
let zi = 0
let vport = 0

* device list for the margins
* Devices are named only in the schematic, so the margins run on request
* (margins=1 with --schematic) and never on drawn leaves.
save all
if const.domargins > 0
  foreach d $pdevs
    save @n.xt.xai.x{$d}.nsg13_lv_pmos[ids] @n.xt.xai.x{$d}.nsg13_lv_pmos[vds] @n.xt.xai.x{$d}.nsg13_lv_pmos[vdss]
  end
  foreach d $ndevs
    save @n.xt.xai.x{$d}.nsg13_lv_nmos[ids] @n.xt.xai.x{$d}.nsg13_lv_nmos[vds] @n.xt.xai.x{$d}.nsg13_lv_nmos[vdss]
  end
  foreach d $ddevs
    save @n.xt.xdac.x{$d}.nsg13_lv_nmos[ids] @n.xt.xdac.x{$d}.nsg13_lv_nmos[vds] @n.xt.xdac.x{$d}.nsg13_lv_nmos[vdss]
  end
end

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

  * supply current and device margins at the ends and the nominal code
  if $kk = 0 | $kk = 15 | $kk = $cnom
    op
    let idd = -1e3 * i(vdd24)
    echo "idd_c{$kk}_ma = $&idd"
    if $kk = $cnom
      foreach nd x g5 y vc
        let vn = v(xt.xai.{$nd})
        echo "v_{$nd}_c{$kk} = $&vn"
      end
    end
    if const.domargins > 0
      let j = 0
      foreach d $pdevs
        let id = 1e6 * abs(@n.xt.xai.x{$d}.nsg13_lv_pmos[ids])
        let mg = 1e3 * (abs(@n.xt.xai.x{$d}.nsg13_lv_pmos[vds]) - abs(@n.xt.xai.x{$d}.nsg13_lv_pmos[vdss]))
        if $kk = $cnom
          echo "id_{$d}_ua = $&id"
        end
        let const.vmin[j] = min(const.vmin[j], mg)
        let j = j + 1
      end
      foreach d $ndevs
        let id = 1e6 * abs(@n.xt.xai.x{$d}.nsg13_lv_nmos[ids])
        let mg = 1e3 * (abs(@n.xt.xai.x{$d}.nsg13_lv_nmos[vds]) - abs(@n.xt.xai.x{$d}.nsg13_lv_nmos[vdss]))
        if $kk = $cnom
          echo "id_{$d}_ua = $&id"
        end
        let const.vmin[j] = min(const.vmin[j], mg)
        let j = j + 1
      end
      foreach d $ddevs
        let id = 1e6 * abs(@n.xt.xdac.x{$d}.nsg13_lv_nmos[ids])
        let mg = 1e3 * (abs(@n.xt.xdac.x{$d}.nsg13_lv_nmos[vds]) - abs(@n.xt.xdac.x{$d}.nsg13_lv_nmos[vdss]))
        if $kk = $cnom
          echo "id_dac_{$d}_ua = $&id"
        end
        let const.vmin[j] = min(const.vmin[j], mg)
        let j = j + 1
      end
    end
  end

  * trap and node impedance; z is the trap from D, zd the node with it, zn the node without it
  ac dec 400 0.3e9 30e9
  let n = length(frequency)
  let fr = real(frequency)
  let z = v(d) / i(vm)
  let zd = v(d)
  let zn = 1 / (1 / zd - 1 / z)
  let zai = v(xt.a) / i(vm)
  let xt = imag(z)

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
      let const.ccap = 1e-15 * cz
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

  * notch frequency, reactance slope and cap reactance for the swing runs
  if $kk = $cnom & i0 lt 1e9
    let const.fl = fz
    let const.slope = (xb[i0] - xa[i0]) / (fr[i0 + 1] - fr[i0])
    let const.xcf0 = xcap
    let const.cnomf = 1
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

* margins, least over codes 0, nominal and 15
if const.domargins > 0
  let j = 0
  foreach d $pdevs $ndevs
    let mg = vmin[j]
    echo "vm_{$d}_mv = $&mg"
    let j = j + 1
  end
  foreach d $ddevs
    let mg = vmin[j]
    echo "vm_dac_{$d}_mv = $&mg"
    let j = j + 1
  end
  let j = 0
  let vall = 1e6
  foreach d $pdevs $ndevs
    let vall = min(vall, vmin[j])
    let j = j + 1
  end
  echo "vm_min_mv = $&vall"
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

* swing runs on the inductor copy at the nominal code
if doswing = 0 | cnomf = 0
  echo "trap24 bench: swing runs skipped"
  quit
end
let bit0 = codenom % 2
let bit1 = floor(codenom / 2) % 2
let bit2 = floor(codenom / 4) % 2
let bit3 = floor(codenom / 8) % 2
alter vb0 dc = $&bit0 * $vsup
alter vb1 dc = $&bit1 * $vsup
alter vb2 dc = $&bit2 * $vsup
alter vb3 dc = $&bit3 * $vsup

* cases: port level, notch or 4 GHz, step, settling; h halves the step, s doubles the settling
set cases = ( f20 f75 f150 f150h f150s l20 l125 l250 )
compose lvlv values 20 75 150 150 150 20 125 250
compose fselv values 0 0 0 0 0 1 1 1
compose hv values 4e-12 4e-12 4e-12 2e-12 4e-12 4e-12 4e-12 4e-12
compose tsv values 10e-9 10e-9 10e-9 10e-9 20e-9 10e-9 10e-9 10e-9
let ncase = length(lvlv)
let ic = 0
while ic < ncase
  setplot const
  let lvl = lvlv[ic]
  let fsel = fselv[ic]
  let hstep = hv[ic]
  let tset = tsv[ic]
  let icn = ic + 1
  set cs = $cases[$&icn]
  let fdrv = fl + fsel * (4e9 - fl)
  let amp = 1e-3 * lvl
  let ncyc = floor(4e-9 * fdrv)
  let tstop = tset + ncyc / fdrv
  let tstart = tset - 20e-12
  set sfreq = "$&fdrv"
  set samp = "$&amp"
  set sstep = "$&hstep"
  set sstop = "$&tstop"
  set sstart = "$&tstart"
  set st1 = "$&tset"
  echo "trap24 bench: swing case $cs"
  alter @vdrv[sin] = [ 0 $samp $sfreq ]
  delete all
  save v(al) vml#branch
  tran $sstep $sstop $sstart $sstep

  * fundamental by whole-cycle Fourier
  let w = 2 * pi * const.fdrv
  let tw = const.ncyc / const.fdrv
  let c1 = cos(w * time)
  let s1 = sin(w * time)
  let pa1 = v(al) * c1
  let pa2 = v(al) * s1
  let pi1 = i(vml) * c1
  let pi2 = i(vml) * s1
  meas tran ma1 integ pa1 from=$st1 to=$sstop
  meas tran ma2 integ pa2 from=$st1 to=$sstop
  meas tran mi1 integ pi1 from=$st1 to=$sstop
  meas tran mi2 integ pi2 from=$st1 to=$sstop
  let ar = 2 * ma1 / tw
  let ai = -2 * ma2 / tw
  let ir = 2 * mi1 / tw
  let ii = -2 * mi2 / tw
  let den = ir * ir + ii * ii
  let const.zr = (ar * ir + ai * ii) / den
  let const.zi = (ai * ir - ar * ii) / den
  let const.vport = 1e3 * sqrt(ar * ar + ai * ai)
  setplot const
  destroy all
  echo "vport_{$cs}_mv = $&vport"

  * notch: shift from the trap reactance left at the small-signal f0
  if fsel = 0
    let fsw = fl - (zi + xcf0) / slope
    let fsg = 1e-9 * fsw
    echo "f0_{$cs}_ghz = $&fsg"
    echo "r0_{$cs}_ohm = $&zr"
    if ic = 0
      let fref = fsw
    end
    if ic = 1 | ic = 2
      let df = 100 * (fsw / fref - 1)
      echo "df0_{$cs}_pct = $&df"
    end
    if ic = 2
      let f150 = fsw
      let r150 = zr
    end
    if ic = 3
      let ef = 100 * (fsw / f150 - 1)
      let er = zr - r150
      echo "f0_step_err_pct = $&ef"
      echo "r0_step_err_ohm = $&er"
    end
    if ic = 4
      let ef = 100 * (fsw / f150 - 1)
      let er = zr - r150
      echo "f0_settle_err_pct = $&ef"
      echo "r0_settle_err_ohm = $&er"
    end
  end

  * inductance at 4 GHz
  if fsel = 1
    let lsw = 1e9 * zi / (2 * pi * 4e9)
    echo "l4g_{$cs}_nh = $&lsw"
    if ic = 5
      let lref = lsw
    else
      let dl = 100 * (lsw / lref - 1)
      echo "dl4g_{$cs}_pct = $&dl"
    end
  end
  let ic = ic + 1
end
.endc
.end
