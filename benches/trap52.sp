* trap52 small-signal sweep over the codes

.include $ROOT/benches/trap_node.sp
.include $ROOT/ip/trap52.sp

* trap under test, and a stand-in for trap24's DAC reference
xt t b0 b1 b2 b3 ir52 vddt 0 trap52
xref24 ir24 ir24 0 0 sg13_lv_nmos w=2u l=1u

.control
set num_threads=1
let ftarget = 5.25e9
let f0 = vector(16)
let qk = vector(16)
let k = 0
let rdmin = 1e6
let pkmax = -100
let nfound = 0
op
let vtmp = v(vddt)
set vsup = "$&vtmp"
echo "trap52 bench: supply $vsup V"
setplot const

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

  * current line: the trap's peak current at 4 GHz for node D's 0.3 V swing budget
  let mt = mag(zt)
  meas ac zm4 find mt at=4e9
  let ipk = 1e6 * 0.3 / zm4
  echo "ipk4g_ua_c$kk = $&ipk"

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
.endc
.end
