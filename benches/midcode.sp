tafnotch rejection with the notches between codes
.include $ROOT/benches/harness.sp
.include $ROOT/benches/midcode_caps.sp

* extra capacitance at each inductor port
cmid24 xdut.xtrap24.a 0 {cmid24}
cmid52 xdut.xtrap52.a 0 {cmid52}
vdd vdd 0 {vdd}

* source, 1 V EMF behind 50 ohm
vsrc src 0 dc 0 ac 1
rsrc src rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* report the codes and supply current in use
op
let code24 = (v(c24_0d) + 2*v(c24_1d) + 4*v(c24_2d) + 8*v(c24_3d))/v(vdd)
let code52 = (v(c52_0d) + 2*v(c52_1d) + 4*v(c52_2d) + 8*v(c52_3d))/v(vdd)
let supply_ma = -i(vdd)*1000
print code24 code52 supply_ma

ac lin 1401 1e9 8e9
wrdata ac.txt v(out)
.endc
.end
