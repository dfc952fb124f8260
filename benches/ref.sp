* trap reference and DAC bench

* supply, DC value for the operating point and .dc, PWL for the slow ramp
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})

* reference current with finite output resistance, as in the harness
iref vdd iref 100u
riref vdd iref 200k

* device margins, only on the schematic, where the devices have their names
.param margins=0
vmargins margins 0 {margins}

* code pins through 1 kohm
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 {vdd}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

* bias block, reference currents read through 0 V sources
xbias iref vb1 vcas ir24 ir52 vbsf vdd 0 bias
vr24 ir24 ir24d 0
vr52 ir52 ir52d 0
xwire24 ir24d 0 cparasitic c=2f
xwire52 ir52d 0 cparasitic c=2f

* DACs, each loaded by a copy of its active inductor's current diode
xd24 it24 ir24d b0 b1 b2 b3 vdd 0 tdac
xd52 it52 ir52d b0 b1 b2 b3 vdd 0 tdac
vm24 l24 it24 0
vm52 l52 it52 0
xl24 l24 l24 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3
xl52 l52 l52 vdd vdd sg13_lv_pmos w=3u l=0.26u ng=3

.control
set num_threads=1
set refnodes = ( xbias.xtrapref.n1 xbias.xtrapref.p xbias.xtrapref.s xbias.xtrapref.su ir24 ir52 xd24.vcb xd24.cbn xd24.cdm xd24.bs xd52.vcb xd52.cbn xd52.cdm xd52.bs it24 it52 )
* Start-up devices, code inverters and open switches carry no current in operation,
* so the margin check leaves them out.
set nmos = ( xbias.xtrapref.xn1 xbias.xtrapref.xn2 )
set pmos = ( xbias.xtrapref.xp1 xbias.xtrapref.xp2 xbias.xtrapref.xo24 xbias.xtrapref.xo52 )
foreach d 24 52
  set nmos = ( $nmos xd{$d}.xmr xd{$d}.xbm xd{$d}.xbc xd{$d}.xcm xd{$d}.xcd xd{$d}.xce )
  set pmos = ( $pmos xd{$d}.xcp xd{$d}.xcq )
  foreach u 0_0 1_0 1_1 2_0 2_1 2_2 2_3 3_0 3_1 3_2 3_3 3_4 3_5 3_6 3_7
    set nmos = ( $nmos xd{$d}.xu{$u}.xmu xd{$d}.xu{$u}.xon )
  end
end
let vop = vector(16)
let domargins = 0
let i24 = vector(16)
let i52 = vector(16)

* read the operating point at code 8
echo "ref bench: operating point at code 8"
op
let tmp = v(vdd)
set vs = "$&tmp"
let const.domargins = v(margins)
let a = 1e6 * i(vr24)
let b = 1e6 * i(vr52)
let c = 1e6 * i(vm24)
let d = 1e6 * i(vm52)
let e = -1e6 * i(vdd)
let f = v(it24)
let g = v(it52)
echo "ir24_ua = $&a"
echo "ir52_ua = $&b"
echo "iout24_c8_ua = $&c"
echo "iout52_c8_ua = $&d"
echo "idd_ua = $&e"
echo "vit24_c8_v = $&f"
echo "vit52_c8_v = $&g"
setplot const
let k = 0
setplot op1
foreach n $refnodes
  let tmp = v($n)
  set tv = "$&tmp"
  setplot const
  let vop[k] = $tv
  let k = k + 1
  setplot op1
end
set opref = "$&a"

* check device margins at code 15, where the DAC outputs sit lowest
echo "ref bench: device margins at code 15"
setplot const
save all
if const.domargins > 0
  foreach dv $nmos
    save @n.{$dv}.nsg13_lv_nmos[ids] @n.{$dv}.nsg13_lv_nmos[vds] @n.{$dv}.nsg13_lv_nmos[vdss]
  end
  foreach dv $pmos
    save @n.{$dv}.nsg13_lv_pmos[ids] @n.{$dv}.nsg13_lv_pmos[vds] @n.{$dv}.nsg13_lv_pmos[vdss]
  end
end
alter vb0 dc = $vs
alter vb1 dc = $vs
alter vb2 dc = $vs
op
if const.domargins > 0
  let vmin = 1000
  foreach dv $nmos
    let mg = 1e3 * (abs(@n.{$dv}.nsg13_lv_nmos[vds]) - abs(@n.{$dv}.nsg13_lv_nmos[vdss]))
    echo "margin $dv $&mg mV"
    if mg < vmin
      let vmin = mg
      set worst = $dv
    end
  end
  foreach dv $pmos
    let mg = 1e3 * (abs(@n.{$dv}.nsg13_lv_pmos[vds]) - abs(@n.{$dv}.nsg13_lv_pmos[vdss]))
    echo "margin $dv $&mg mV"
    if mg < vmin
      let vmin = mg
      set worst = $dv
    end
  end
  echo "vmargin_min_mv = $&vmin"
  echo "worst device: $worst"
end
let f = v(it24)
let g = v(it52)
echo "vit24_c15_v = $&f"
echo "vit52_c15_v = $&g"
if const.domargins > 0
  let f = v(xd24.vcb)
  let g = v(xd24.xu3_0.cs)
  echo "vcb24_c15_v = $&f"
  echo "cs24_c15_v = $&g"
end
let f = v(ir24d)
echo "irefd24_v = $&f"

* estimate the lowest output level at which the closed cascodes keep 100 mV
if const.domargins > 0
  foreach d 24 52
    let cmp = v(it{$d}) - (abs(@n.xd{$d}.xu3_0.xon.nsg13_lv_nmos[vds]) - abs(@n.xd{$d}.xu3_0.xon.nsg13_lv_nmos[vdss])) + 0.1
    echo "compliance_{$d}_v = $&cmp"
  end
end

* sweep the codes
echo "ref bench: code sweep"
setplot const
let k = 0
while k < 16
  let bit0 = k % 2
  let bit1 = floor(k / 2) % 2
  let bit2 = floor(k / 4) % 2
  let bit3 = floor(k / 8) % 2
  alter vb0 dc = $&bit0 * $vs
  alter vb1 dc = $&bit1 * $vs
  alter vb2 dc = $&bit2 * $vs
  alter vb3 dc = $&bit3 * $vs
  op
  let c = 1e6 * i(vm24)
  let d = 1e6 * i(vm52)
  set tc = "$&c"
  set td = "$&d"
  echo "iout24_c$&k = $tc"
  echo "iout52_c$&k = $td"
  setplot const
  let i24[k] = $tc
  let i52[k] = $td
  let k = k + 1
end
let s24 = vector(15)
let s52 = vector(15)
let j = 0
while j < 15
  let s24[j] = 100 * (sqrt(i24[j + 1] / i24[j]) - 1)
  let s52[j] = 100 * (sqrt(i52[j + 1] / i52[j]) - 1)
  let j = j + 1
end
let a = vecmax(s24)
let b = vecmin(s24)
let c = 100 * (sqrt(i24[15] / i24[0]) - 1)
echo "sqrt_step_max_24_pct = $&a"
echo "sqrt_step_min_24_pct = $&b"
echo "sqrt_span_24_pct = $&c"
let a = vecmax(s52)
let b = vecmin(s52)
echo "sqrt_step_max_52_pct = $&a"
echo "sqrt_step_min_52_pct = $&b"
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $vs

* sweep the supply from 0 V at code 8
* Loosen vntol to 10 uV for the sweep alone. At a supply of a few tens of mV every
* device is off and the DAC and core nodes are held by leakage only, so Newton can
* miss 1 uV there (10 mV at ss_cold), and ngspice's transient fallback then returns
* the full-supply on-state as that sweep point.
echo "ref bench: supply sweep from 0 V"
option vntol=1e-5
dc vdd 0 $vs 5m
option vntol=1e-6
let last = length(v(ir24)) - 1
let a = 1e6 * i(vr24)[last]
let b = 1e6 * i(vr52)[last]
echo "dc_ir24_ua = $&a"
echo "dc_ir52_ua = $&b"
let target = 0.9 * i(vr24)[last]
let von = -1
let idx = last
while idx >= 0
  if i(vr24)[idx] < target
    let von = v(vdd)[idx + 1]
    let idx = -1
  end
  let idx = idx - 1
end
echo "dc_on_vdd_v = $&von"
let dmax = 0
let kk = 0
foreach n $refnodes
  let dv = 1e3 * abs(v($n)[last] - vop[kk])
  if dv > dmax
    let dmax = dv
    set dnode = $n
  end
  let kk = kk + 1
end
echo "dc_op_dev_mv = $&dmax"
echo "dc: largest difference at $dnode"

* ramp the supply over 20 us, then compare the last microsecond with the operating point
echo "ref bench: 20 us supply ramp"
tran 10n 22u 0 20n
let mr24 = -1
let mr52 = -1
meas tran mr24 avg i(vr24) from=21u to=22u
meas tran mr52 avg i(vr52) from=21u to=22u
let a = 1e6 * mr24
let b = 1e6 * mr52
echo "ramp_ir24_ua = $&a"
echo "ramp_ir52_ua = $&b"
let dmax = 0
let kk = 0
foreach n $refnodes
  let mv = -999
  meas tran mv avg v($n) from=21u to=22u
  let dv = 1e3 * abs(mv - vop[kk])
  if dv > dmax
    let dmax = dv
    set dnode = $n
  end
  let kk = kk + 1
end
echo "ref_op_dev_mv = $&dmax"
echo "ramp: largest difference at $dnode"

* time the settling after a 20 ns ramp: the last moment any node is 1 mV off
* A node still off at the end reads as the full 4 us.
echo "ref bench: 20 ns supply ramp"
alter @vdd[pwl] = [ 0 0 20n $vs ]
tran 2n 4u 0 5n
let tset = 0
let kk = 0
foreach n $refnodes
  let dv = abs(v($n) - vop[kk])
  let tn = -1
  meas tran tn when dv=1e-3 cross=last
  if dv[length(dv) - 1] > 1e-3
    let tn = 4e-6
  end
  if tn > tset
    let tset = tn
    set snode = $n
  end
  let kk = kk + 1
end
let a = 1e6 * tset
echo "settle_us = $&a"
echo "settling: last to settle $snode"
.endc
.end
