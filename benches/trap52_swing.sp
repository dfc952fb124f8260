* trap52 linear range from swing transients

.include $ROOT/benches/trap_node.sp
.include $ROOT/ip/trap52.sp

* trap under test at D, for the small-signal notch, and a stand-in for trap24's reference
xt t b0 b1 b2 b3 ir52 vddt 0 trap52
xref24 ir24 ir24 0 0 sg13_lv_nmos w=2u l=1u

* drive a second trap through 150 ohm, with its own bias and supply
vddl vddl 0 {vdd}
irefl vddl irefl 100u
rirefl vddl irefl 200k
xbiasl irefl vb1l vcasl ir24l ir52l vbsfl vddl 0 bias
xref24l ir24l ir24l 0 0 sg13_lv_nmos w=2u l=1u
vdrv ls 0 dc 0 sin(0 1m 4e9)
rdrv ls ld 150
vml ld tl 0
xtl tl b0 b1 b2 b3 ir52l vddl 0 trap52

.control
set num_threads=1
op
let vtmp = v(vddt)
set vsup = "$&vtmp"
echo "trap52 swing bench: supply $vsup V"
setplot const
let x08 = 0
let f08 = 0
let rat0 = 0
let rat4 = 0

* read the notch, X0 and the drive ratio of the second trap at code 8
ac dec 200 0.3e9 30e9
let zt = v(d) / i(vm)
let zai = v(xt.a) / i(vm)
let xt = imag(zt)
let cap = -1 / (2 * pi * real(frequency) * imag(zt - zai))
let fz = 0
meas ac fz find frequency when xt=0 rise=1
if fz > 0
  meas ac c_f0 find cap at=$&fz
  let rat = mag(zai) / mag(150 + zt)
  meas ac rat0 find rat at=$&fz
  meas ac rat4 find rat at=4e9
  let const.x08 = 1 / (2 * pi * fz * c_f0)
  let const.f08 = fz
  let const.rat0 = rat0
  let const.rat4 = rat4
  let fg = fz / 1e9
  echo "f0_ghz = $&fg"
else
  echo "trap52 swing bench: no notch at code 8, swing runs skipped"
end
setplot const
destroy all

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
while fsel < 2 & f08 > 0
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
