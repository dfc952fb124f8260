* trap52 operating point and device margins

.include $ROOT/benches/trap_node.sp
.include $ROOT/ip/trap52.sp

* trap under test, and a stand-in for trap24's DAC reference
xt t b0 b1 b2 b3 ir52 vddt 0 trap52
xref24 ir24 ir24 0 0 sg13_lv_nmos w=2u l=1u

.control
set num_threads=1

* devices by their schematic names, so the bench runs on the schematic only
set pdev = ( p0 p4 pa pc m5 )
set ndev = ( mc ms m4 m6 md m7 )
foreach d $pdev
  save @n.xt.xai.x{$d}.nsg13_lv_pmos[ids] @n.xt.xai.x{$d}.nsg13_lv_pmos[vds] @n.xt.xai.x{$d}.nsg13_lv_pmos[vdss]
end
foreach d $ndev
  save @n.xt.xai.x{$d}.nsg13_lv_nmos[ids] @n.xt.xai.x{$d}.nsg13_lv_nmos[vds] @n.xt.xai.x{$d}.nsg13_lv_nmos[vdss]
end
save all
op
let vtmp = v(vddt)
set vsup = "$&vtmp"
echo "trap52 margins bench: supply $vsup V"
setplot const
let vmin = 1000

* current line (plan, budget rows): the inductor's most draw over its output current
let draw_max = 0

* currents and margins at codes 0, 8 and 15
foreach kk 0 8 15
  setplot const
  let bit0 = $kk % 2
  let bit1 = floor($kk / 2) % 2
  let bit2 = floor($kk / 4) % 2
  let bit3 = floor($kk / 8) % 2
  alter vb0 dc = $&bit0 * $vsup
  alter vb1 dc = $&bit1 * $vsup
  alter vb2 dc = $&bit2 * $vsup
  alter vb3 dc = $&bit3 * $vsup
  echo "trap52 margins bench: code $kk"
  op
  let idd = -1e3 * i(vddt)
  let iref52 = 1e6 * i(vir52)
  echo "idd_ma_c$kk = $&idd"
  echo "ir52_ua_c$kk = $&iref52"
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
  * current line: the port sink's DC, which the trap's 4 GHz peak current at node
  * D's swing budget (ipk4g in the trap sweep) must not outgrow, and the inductor's
  * draw against it
  let iout = 1e6 * abs(@n.xt.xai.xm7.nsg13_lv_nmos[ids])
  let draw = 1e3 * idd / iout
  echo "iout_ua_c$kk = $&iout"
  echo "draw_c$kk = $&draw"
  let const.draw_max = max(const.draw_max, draw)
  setplot const
  destroy all
end
echo "vm_min_mv = $&vmin"
echo "draw_max = $&draw_max"
.endc
.end
