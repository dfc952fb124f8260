* trap24 linear range from swing transients

.param code_nom=8

.include $ROOT/benches/trap_node.sp
.include $ROOT/ip/trap24.sp

* trap under test at D, for the small-signal notch, and a stand-in for trap52's reference
xt t b0 b1 b2 b3 ir24 vddt 0 trap24
xref52 ir52 ir52 0 0 sg13_lv_nmos w=2u l=1u

* inductor copy with its own bias block and DAC, port driven through 10 pF
* The swing figures come from this copy, because a drive at the trap's own D
* would ring at the notch for tens of ns before it settles.
vdd24l vdd24l 0 {vdd}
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

* bench settings as node voltages, read by the control block
vset_code pcode 0 {code_nom}

.control
set num_threads=1

* read the settings and the supply
op
let vtmp = v(vddt)
let stmp = v(pcode)
set cnom = "$&stmp"
set vsup = "$&vtmp"
setplot const
let codenom = $cnom
echo "trap24 swing bench: supply $vsup V, nominal code $cnom"
let fl = 0
let slope = 0
let xcf0 = 0
let zr = 0
let zi = 0
let vport = 0

* set the nominal code
let bit0 = codenom % 2
let bit1 = floor(codenom / 2) % 2
let bit2 = floor(codenom / 4) % 2
let bit3 = floor(codenom / 8) % 2
alter vb0 dc = $&bit0 * $vsup
alter vb1 dc = $&bit1 * $vsup
alter vb2 dc = $&bit2 * $vsup
alter vb3 dc = $&bit3 * $vsup

* notch frequency, reactance slope and cap reactance at the nominal code
ac dec 400 0.3e9 30e9
let n = length(frequency)
let fr = real(frequency)
let z = v(d) / i(vm)
let zai = v(xt.a) / i(vm)
let xt = imag(z)
let xcv = imag(z - zai)
let xa = xt[0, n - 2]
let xb = xt[1, n - 1]
let cr = (xa lt 0) and (xb ge 0) and (abs(xb - xa) lt 200)
let idx = vector(n - 1)
let i0 = vecmin(cr * idx + (1 - cr) * 1e9)
if i0 ge 1e9
  echo "trap24 swing bench: no notch at the nominal code, swing runs skipped"
  quit
end
let w = - xa[i0] / (xb[i0] - xa[i0])
let const.fl = fr[i0] + w * (fr[i0 + 1] - fr[i0])
let const.slope = (xb[i0] - xa[i0]) / (fr[i0 + 1] - fr[i0])
let const.xcf0 = xcv[i0] + w * (xcv[i0 + 1] - xcv[i0])
let flg = 1e-9 * const.fl
echo "f0_ghz = $&flg"
setplot const
destroy all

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
