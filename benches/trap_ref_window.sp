* trap notch frequency at codes 1, 8 and 14 against an ideal DAC reference current
* Both traps hang on node D, each fed by its own ideal current in place of the
* trap reference, so the currents that keep each target inside codes 1 to 14
* can be read at the corner. The reference law is then judged against them
* (sweep/ref_window.py, doc/ref_window.md).

.include $ROOT/benches/trap_node.sp
.include $ROOT/ip/trap24.sp
.include $ROOT/ip/trap52.sp

* traps under test, each on an ideal reference current
xt24 t b0 b1 b2 b3 ix24 vddt 0 trap24
ix24 vdd ix24 50u
vm52 d t52 0
xt52 t52 b0 b1 b2 b3 ix52 vddt 0 trap52
ix52 vdd ix52 50u

* the trap reference's outputs, each into a stand-in diode
xs24 ir24 ir24 0 0 sg13_lv_nmos w=2u l=1u
xs52 ir52 ir52 0 0 sg13_lv_nmos w=2u l=1u

.control
set num_threads=1
op
let vtmp = v(vddt)
set vsup = "$&vtmp"
echo "trap reference window bench: supply $vsup V"

* today's trap reference at this corner, into its stand-in diodes
let i24 = 1e6 * i(vir24)
let i52 = 1e6 * i(vir52)
echo "ir24_ua = $&i24"
echo "ir52_ua = $&i52"
destroy all

* reference current in uA, then codes 1, 8 and 14
foreach iu 25 30 35 40 45 50 55 60 65 70 75 80 90
  alter ix24 dc = $iu{u}
  alter ix52 dc = $iu{u}
  foreach kk 1 8 14
    setplot const
    let bit0 = $kk % 2
    let bit1 = floor($kk / 2) % 2
    let bit2 = floor($kk / 4) % 2
    let bit3 = floor($kk / 8) % 2
    alter vb0 dc = $&bit0 * $vsup
    alter vb1 dc = $&bit1 * $vsup
    alter vb2 dc = $&bit2 * $vsup
    alter vb3 dc = $&bit3 * $vsup
    ac lin 1501 1.0e9 8.5e9
    let fr = real(frequency)
    let n = length(fr)
    let idx = vector(n - 1)

    * notch: the trap's reactance crosses zero upwards, trap24 below 4 GHz
    let xt = imag(v(t) / i(vm))
    let xa = xt[0, n - 2]
    let xb = xt[1, n - 1]
    let cr = (xa lt 0) and (xb ge 0) and (fr[0, n - 2] lt 4e9)
    let i0 = vecmin(cr * idx + (1 - cr) * 1e9)
    let f24 = 0
    if i0 lt 1e9
      let w = - xa[i0] / (xb[i0] - xa[i0])
      let f24 = 1e-9 * (fr[i0] + w * (fr[i0 + 1] - fr[i0]))
    end

    * trap52 above 3.5 GHz
    let xt = imag(v(t52) / i(vm52))
    let xa = xt[0, n - 2]
    let xb = xt[1, n - 1]
    let cr = (xa lt 0) and (xb ge 0) and (fr[0, n - 2] gt 3.5e9)
    let i0 = vecmin(cr * idx + (1 - cr) * 1e9)
    let f52 = 0
    if i0 lt 1e9
      let w = - xa[i0] / (xb[i0] - xa[i0])
      let f52 = 1e-9 * (fr[i0] + w * (fr[i0 + 1] - fr[i0]))
    end

    * 0 where no notch forms
    echo "f24_i{$iu}_c{$kk}_ghz = $&f24"
    echo "f52_i{$iu}_c{$kk}_ghz = $&f52"
    destroy all
  end
end
.endc
.end
