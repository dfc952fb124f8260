* trap24 operating point and device margins

.param code_nom=8

.include $ROOT/benches/trap_node.sp
.include $ROOT/ip/trap24.sp

* trap under test, and a stand-in for trap52's DAC reference
xt t b0 b1 b2 b3 ir24 vddt 0 trap24
xref52 ir52 ir52 0 0 sg13_lv_nmos w=2u l=1u

* bench settings as node voltages, read by the control block
vset_code pcode 0 {code_nom}

.control
set num_threads=1

* devices by their schematic names, so the bench runs on the schematic only
set pdevs = ( p0 p4 pa pc m5 )
set ndevs = ( mc mcs ms m4 m6 md m7 )
set ddevs = ( bm bc )
foreach d $pdevs
  save @n.xt.xai.x{$d}.nsg13_lv_pmos[ids] @n.xt.xai.x{$d}.nsg13_lv_pmos[vds] @n.xt.xai.x{$d}.nsg13_lv_pmos[vdss]
end
foreach d $ndevs
  save @n.xt.xai.x{$d}.nsg13_lv_nmos[ids] @n.xt.xai.x{$d}.nsg13_lv_nmos[vds] @n.xt.xai.x{$d}.nsg13_lv_nmos[vdss]
end
foreach d $ddevs
  save @n.xt.xdac.x{$d}.nsg13_lv_nmos[ids] @n.xt.xdac.x{$d}.nsg13_lv_nmos[vds] @n.xt.xdac.x{$d}.nsg13_lv_nmos[vdss]
end
save all

* read the settings and the supply
op
let vtmp = v(vddt)
let stmp = v(pcode)
set cnom = "$&stmp"
set vsup = "$&vtmp"
setplot const
echo "trap24 margins bench: supply $vsup V, nominal code $cnom"
let vmin = vector(30) * 0 + 1e6

* current line (plan, budget rows): the inductor's most draw over its output current
let draw_max = 0

* least margin of each device over codes 0, nominal and 15
foreach kk 0 $cnom 15
  setplot const
  let bit0 = $kk % 2
  let bit1 = floor($kk / 2) % 2
  let bit2 = floor($kk / 4) % 2
  let bit3 = floor($kk / 8) % 2
  alter vb0 dc = $&bit0 * $vsup
  alter vb1 dc = $&bit1 * $vsup
  alter vb2 dc = $&bit2 * $vsup
  alter vb3 dc = $&bit3 * $vsup
  echo "trap24 margins bench: code $kk"
  op
  let idd = -1e3 * i(vddt)
  let iref24 = 1e6 * i(vir24)
  echo "idd_c{$kk}_ma = $&idd"
  echo "ir24_c{$kk}_ua = $&iref24"
  if $kk = $cnom
    foreach nd x g5 y vc
      let vn = v(xt.xai.{$nd})
      echo "v_{$nd}_c{$kk} = $&vn"
    end
  end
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
  * current line: the port sink's DC, which the trap's 4 GHz peak current at node
  * D's swing budget (ipk4g in the trap sweep) must not outgrow, and the inductor's
  * draw against it
  let iout = 1e6 * abs(@n.xt.xai.xm7.nsg13_lv_nmos[ids])
  let draw = 1e3 * idd / iout
  echo "iout_c{$kk}_ua = $&iout"
  echo "draw_c{$kk} = $&draw"
  let const.draw_max = max(const.draw_max, draw)
  setplot const
  destroy all
end

* print each device's least margin, and the least of the inductor's
let j = 0
let vall = 1e6
foreach d $pdevs $ndevs
  let mg = vmin[j]
  echo "vm_{$d}_mv = $&mg"
  let vall = min(vall, mg)
  let j = j + 1
end
foreach d $ddevs
  let mg = vmin[j]
  echo "vm_dac_{$d}_mv = $&mg"
  let j = j + 1
end
echo "vm_min_mv = $&vall"
echo "draw_max = $&draw_max"
.endc
.end
