* trap52 block bench

* split the supply so that the trap's own current can be read
vddt vddt 0 {vdd}
vdd vdd 0 {vdd}

* build node D as the gain stage presents it, with 50 ohm at rfin
vrf rfs 0 0
rrf rfs rfin 50
xmatch rfin g 0 inmatch
xstage g d vb1 vcas vdd 0 gainstage
xdrv d out vbsf vdd 0 sfdrv
cmix out 0 200f
rmix out 0 2k
xwire_g g 0 cparasitic c=4f
xwire_d d 0 cparasitic c=15f
xwire_out out 0 cparasitic c=8f
xwire_ir52 ir52 0 cparasitic c=2f

* feed IR52 from the bias block, with a diode in place of trap24's DAC
iref vdd iref 100u
riref vdd iref 200k
xbias iref vb1 vcas ir24 ir52b vbsf vdd 0 bias
vir ir52b ir52 0
xref24 ir24 ir24 0 0 sg13_lv_nmos w=2u l=1u

* probe D with an ac current and read the trap current in a 0 V source
iin 0 d dc 0 ac 1
vm d t 0
xt t b0 b1 b2 b3 ir52 vddt 0 trap52

* drive a second trap at D through R_D, with its own bias and supply
vddl vddl 0 {vdd}
irefl vddl irefl 100u
rirefl vddl irefl 200k
xbiasl irefl vb1l vcasl ir24l ir52l vbsfl vddl 0 bias
xref24l ir24l ir24l 0 0 sg13_lv_nmos w=2u l=1u
vdrv ls 0 dc 0 sin(0 1m 4e9)
rdrv ls ld 150
vml ld tl 0
xtl tl b0 b1 b2 b3 ir52l vddl 0 trap52

* switch the linear-range transients off with lin=0, for example in mismatch runs
.param lin=0
vlin lin 0 {lin}

* device margins, only on the schematic, where the devices have their names
.param margins=0
vmargins margins 0 {margins}

* drive the code pins through 1 kohm
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 {vdd}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

.include $ROOT/ip/gainstage.sp
.include $ROOT/ip/trap52.sp

.control
set num_threads=1
set pdev = ( p0 p4 pa pc m5 )
set ndev = ( mc ms m4 m6 md m7 )
let ftarget = 5.25e9
let f0 = vector(16)
let qk = vector(16)
let k = 0
let vmin = 1000
let rdmin = 1e6
let pkmax = -100
let nfound = 0
let linon = 1
let x08 = 0
let f08 = 0
let rat0 = 0
let rat4 = 0
let domargins = 0
save all
op
let vtmp = v(vdd)
set vsup = "$&vtmp"
let const.linon = v(lin)
let const.domargins = v(margins)
if const.domargins > 0
  foreach d $pdev
    save @n.xt.xai.x{$d}.nsg13_lv_pmos[ids] @n.xt.xai.x{$d}.nsg13_lv_pmos[vds] @n.xt.xai.x{$d}.nsg13_lv_pmos[vdss]
  end
  foreach d $ndev
    save @n.xt.xai.x{$d}.nsg13_lv_nmos[ids] @n.xt.xai.x{$d}.nsg13_lv_nmos[vds] @n.xt.xai.x{$d}.nsg13_lv_nmos[vdss]
  end
end
echo "trap52 bench: supply $vsup V"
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
  set kk = "$&k"
  echo "trap52 bench: code $kk"

  * print currents and margins at codes 0, 8 and 15
  if $kk = 0 | $kk = 8 | $kk = 15
    op
    let idd = -1e3 * i(vddt)
    let iref52 = 1e6 * i(vir)
    echo "idd_ma_c$kk = $&idd"
    echo "ir52_ua_c$kk = $&iref52"
    if const.domargins > 0
      foreach d $pdev
        let id = 1e6 * abs(@n.xt.xai.x{$d}.nsg13_lv_pmos[ids])
        let mg = 1e3 * (abs(@n.xt.xai.x{$d}.nsg13_lv_pmos[vds]) - abs(@n.xt.xai.x{$d}.nsg13_lv_pmos[vdss]))
        echo "id_{$d}_ua_c$kk = $&id"
        echo "vm_{$d}_mv_c$kk = $&mg"
        if mg < const.vmin
          let const.vmin = mg
        end
      end
      foreach d $ndev
        let id = 1e6 * abs(@n.xt.xai.x{$d}.nsg13_lv_nmos[ids])
        let mg = 1e3 * (abs(@n.xt.xai.x{$d}.nsg13_lv_nmos[vds]) - abs(@n.xt.xai.x{$d}.nsg13_lv_nmos[vdss]))
        echo "id_{$d}_ua_c$kk = $&id"
        echo "vm_{$d}_mv_c$kk = $&mg"
        if mg < const.vmin
          let const.vmin = mg
        end
      end
    end
  end

  * take the trap, the whole node, the inductor and the node without the trap
  ac dec 200 0.3e9 30e9
  let fr = real(frequency)
  let n = length(fr)
  let zt = v(d) / i(vm)
  let zd = v(d)
  let zai = v(xt.a) / i(vm)
  let zn = v(d) / (1 - i(vm))
  let xt = imag(zt)
  let rt = real(zt)
  let rd = real(zd)
  let md = mag(zd)
  let rn = real(zn)
  let mn = mag(zn)
  let dep = 20 * log10(mag(zn) / mag(zd))

  * trap cap from its own voltage and current, reactance slope, port susceptance
  let cap = -1 / (2 * pi * fr * imag(zt - zai))
  let slope = fr / 2 * deriv(xt)
  let ba = imag(1 / zai)

  * find the notch as the first rising zero of the trap reactance
  let fz = 0
  meas ac fz find frequency when xt=0 rise=1
  let rdm = 0
  meas ac rdm min rd from=0.5e9 to=15e9
  let md4 = 0
  meas ac md4 find md at=4e9
  let mdpk = 0
  meas ac mdpk max md from=5.5e9 to=6e9
  let pk = 20 * log10(mdpk / md4)
  let rnm = 0
  meas ac rnm min rn from=0.5e9 to=15e9
  echo "re_d_min_c$kk = $&rdm"
  echo "re_n_min_c$kk = $&rnm"
  echo "peak_db_c$kk = $&pk"
  if rdm < const.rdmin
    let const.rdmin = rdm
  end
  if pk > const.pkmax
    let const.pkmax = pk
  end
  if fz > 0
    * read the trap and node D at f0
    * Each result goes to a name that does not exist yet, so a failed meas
    * leaves it undefined and its first use is an ngspice error, which voids
    * the run instead of printing an older value.
    meas ac rz_f0 find rt at=$&fz
    meas ac c_f0 find cap at=$&fz
    meas ac slope_f0 find slope at=$&fz
    meas ac zn_f0 find mn at=$&fz
    meas ac rn_f0 find rn at=$&fz
    meas ac dep_f0 find dep at=$&fz
    let rz = rz_f0
    let x0 = 1 / (2 * pi * fz * c_f0)
    let q = x0 / rz
    let slope0 = slope_f0
    let zd0 = zn_f0
    let rd0 = rn_f0
    let dp = dep_f0
    let fg = fz / 1e9
    echo "notch_found_c$kk = 1"
    echo "f0_ghz_c$kk = $&fg"
    echo "rz_ohm_c$kk = $&rz"
    echo "zd_ohm_c$kk = $&zd0"
    echo "rd_ohm_c$kk = $&rd0"
    echo "x0_ohm_c$kk = $&x0"
    echo "q_c$kk = $&q"
    echo "slope_ohm_c$kk = $&slope0"
    echo "depth_db_c$kk = $&dp"
    let const.f0[k] = fz
    let const.qk[k] = q
    let const.nfound = const.nfound + 1

    * find the self-resonance as the port susceptance rising through zero above f0
    * The susceptance passes zero smoothly where a nearly lossless pole makes
    * the reactance jump between two points. None below 30 GHz is a result,
    * not a failure, so the meas runs only when a crossing is there.
    let up = (ba[0, n - 2] lt 0) and (ba[1, n - 1] ge 0) and (fr[0, n - 2] gt fz)
    let self_found = vecmax(up)
    echo "f_self_found_c$kk = $&self_found"
    if self_found > 0
      meas ac fsr find frequency when ba=0 rise=1 from=$&fz
      let fsg = fsr / 1e9
      echo "f_self_ghz_c$kk = $&fsg"
    end

    * read the inductor, trap cap and port capacitance at code 8
    if $kk = 8
      meas ac rn_5g25 find rn at=5.25e9
      let rn5 = rn_5g25
      let lnh = 1e9 * x0 / (2 * pi * fz)
      let cff = 1e15 * c_f0
      let slope_ratio = slope0 / x0
      let wlo = x0 / 80
      let whi = x0 / 30
      echo "l_nh = $&lnh"
      echo "c_ff = $&cff"
      echo "x0_ohm = $&x0"
      echo "rz_ohm = $&rz"
      echo "q = $&q"
      echo "zd_f0_ohm = $&zd0"
      echo "rd_f0_ohm = $&rd0"
      echo "slope_ohm = $&slope0"
      echo "slope_ratio = $&slope_ratio"
      echo "win_lo_ohm = $&wlo"
      echo "win_hi_ohm = $&whi"
      echo "r_d_5g25_ohm = $&rn5"
      echo "f_self_found = $&self_found"

      * Take the port capacitance with the inductance below the self-resonance,
      * not with the raised one at f0.
      if self_found > 0
        let cport = 1e15 / ((2 * pi * fsr)^2 * lnh * 1e-9 * (1 - (fz / fsr)^2))
        let self_ratio = fsr / fz
        echo "f_self_ghz = $&fsg"
        echo "f_self_ratio = $&self_ratio"
        echo "cport_ff = $&cport"
      end
      let rat = mag(zai) / mag(150 + zt)
      let rat0 = 0
      let rat4 = 0
      meas ac rat0 find rat at=$&fz
      meas ac rat4 find rat at=4e9
      let const.x08 = x0
      let const.f08 = fz
      let const.rat0 = rat0
      let const.rat4 = rat4
    end
  else
    echo "notch_found_c$kk = 0"
  end

  setplot const
  destroy all
  let k = k + 1
end

* print the tuning figures when every code has a notch
echo "notch_found_all = $&nfound"
if const.domargins > 0
  echo "vm_min_mv = $&vmin"
end
echo "re_d_min = $&rdmin"
echo "peak_db_max = $&pkmax"
if nfound = 16
  let st = vector(15)
  let j = 0
  while j < 15
    let st[j] = 100 * (f0[j + 1] / f0[j] - 1)
    let j = j + 1
  end
  let stmax = vecmax(st)
  let stmin = vecmin(st)
  let rlo = 100 * (f0[0] / f0[8] - 1)
  let rhi = 100 * (f0[15] / f0[8] - 1)
  let err8 = 100 * (f0[8] / ftarget - 1)
  let sparelo = 100 * (ftarget / f0[1] - 1)
  let sparehi = 100 * (f0[14] / ftarget - 1)
  let qmin = vecmin(qk)
  let qmax = vecmax(qk)
  echo "step_max_pct = $&stmax"
  echo "step_min_pct = $&stmin"
  echo "range_lo_pct = $&rlo"
  echo "range_hi_pct = $&rhi"
  echo "f0_err_c8_pct = $&err8"
  echo "spare_lo_pct = $&sparelo"
  echo "spare_hi_pct = $&sparehi"
  echo "q_min = $&qmin"
  echo "q_max = $&qmax"
end

* measure f0 and L against port swing at code 8, from sine transients
* The fundamentals come from whole cycles after the settling time. Each level
* is run twice, the second time with the drive scaled to the swing it reached,
* and the judged level once more with the step halved and the settling doubled.
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $vsup
let lvm = vector(4)
let lvm[0] = 20
let lvm[1] = 100
let lvm[2] = 150
let lvm[3] = 250
let lres = vector(6)
let xres = vector(6)
let ampk = 0
let vam = 0
let fsel = 0
while fsel < 2 & f08 > 0 & linon > 0
  if fsel = 0
    let fr = f08
    let rat = rat0
    let chk = 2
    set fname = "f0"
  else
    let fr = 4e9
    let rat = rat4
    let chk = 3
    set fname = "4g"
  end
  let il = 0
  let run = 0
  while il < 6
    let ilv = il
    let tstep = 1 / (100 * fr)
    if fsel = 0
      let tstep = tstep / 2
    end
    let tset = 5e-9
    if il > 3
      let ilv = chk
    end
    if il = 4
      let tstep = tstep / 2
    end
    if il = 5
      let tset = 10e-9
    end

    * set the drive from the small-signal ratio, then scale it to the swing reached
    if run = 0
      let amp = 1e-3 * lvm[ilv] / rat
    end
    if run = 1
      let gain = lvm[ilv] / vam
      if gain > 3
        let gain = 3
      end
      let amp = amp * gain
      if il = chk
        let ampk = amp
      end
    end
    if il > 3
      let amp = ampk
    end
    let tend = tset + 8 / fr
    alter @vdrv[sin] = [ 0 $&amp $&fr ]
    let lvv = lvm[ilv]
    set lvn = "$&lvv"
    echo "trap52 bench: linear range at $fname, $lvn mV, run $&il"
    tran $&tstep $&tend $&tset $&tstep

    * take the fundamentals of the port voltage, the trap voltage and the trap current
    let wc = cos(2 * pi * const.fr * time)
    let ws = sin(2 * pi * const.fr * time)
    let pac = v(xtl.a) * wc
    let pas = v(xtl.a) * ws
    let ptc = v(tl) * wc
    let pts = v(tl) * ws
    let pic = i(vml) * wc
    let pis = i(vml) * ws
    meas tran ac_ integ pac from=$&tset to=$&tend
    meas tran as_ integ pas from=$&tset to=$&tend
    meas tran tc_ integ ptc from=$&tset to=$&tend
    meas tran ts_ integ pts from=$&tset to=$&tend
    meas tran ic_ integ pic from=$&tset to=$&tend
    meas tran is_ integ pis from=$&tset to=$&tend
    let den = ic_^2 + is_^2
    let va = const.fr * sqrt(ac_^2 + as_^2) / 4
    let xai = (ac_ * is_ - as_ * ic_) / den
    let xtr = (tc_ * is_ - ts_ * ic_) / den
    let lnh = 1e9 * xai / (2 * pi * const.fr)
    let const.vam = 1e3 * va
    let const.lres[const.il] = lnh
    let const.xres[const.il] = xtr
    if const.il < 4 & const.run = 1
      echo "lin_{$fname}_va_mv_a$lvn = $&const.vam"
      echo "lin_{$fname}_l_nh_a$lvn = $&lnh"
      let ldev = 100 * (const.lres[const.il] / const.lres[0] - 1)
      echo "lin_{$fname}_ldev_pct_a$lvn = $&ldev"
      if const.fsel = 0
        let fdev = -100 * (const.xres[const.il] - const.xres[0]) / (2 * const.x08)
        echo "lin_f0_fdev_pct_a$lvn = $&fdev"
      end
    end
    setplot const
    destroy all
    if il < 4 & run = 0
      let run = 1
    else
      let run = 0
      let il = il + 1
    end
  end

  * compare the halved step and the doubled settling with the judged level
  if fsel = 0
    let dstep = -100 * (xres[4] - xres[chk]) / (2 * x08)
    let dset = -100 * (xres[5] - xres[chk]) / (2 * x08)
  else
    let dstep = 100 * (lres[4] / lres[chk] - 1)
    let dset = 100 * (lres[5] / lres[chk] - 1)
  end
  echo "lin_{$fname}_step_pct = $&dstep"
  echo "lin_{$fname}_settle_pct = $&dset"
  let fsel = fsel + 1
end
.endc
.end
