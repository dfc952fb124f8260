tafnotch passive relief without the traps
.include $ROOT/ip/gainstage.sp
vdd vdd 0 {vdd}

.include $ROOT/benches/notrap.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* report node D's level and the supply current of the copy
op
let node_d_v = v(dn)
let supply_ma = -i(vdd)*1000
print node_d_v supply_ma

* 10 MHz steps, so that both WLAN band edges fall on the grid
ac lin 701 1e9 8e9
wrdata relief.txt v(outn)
.endc
.end
