tafnotch gain pair alone
vdd vdd 0 {vdd}

* gate and cascode bias near the gain stage's operating point
vg gb 0 dc 0.52 ac 1
rg gb g 10
vcas vcas 0 dc {vdd}
vd vdd dm 0
xdut g 0 dm vcas 0 gm_pair

.control
set num_threads=1
op
let id_ma = 1e3 * i(vd)
print id_ma
ac lin 3 3.99e9 4.01e9
let gm = abs(i(vd)) * 1e3
meas ac gm_4g_ms find gm at=4e9
let phase = 180 / pi * cph(-i(vd))
meas ac phase_4g_deg find phase at=4e9
.endc
.end
