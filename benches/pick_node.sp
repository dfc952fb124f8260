tafnotch trim pick, gain and node D
.include $ROOT/benches/harness.sp
vdd vdd 0 {vdd}

* source, 1 V EMF behind 50 ohm
vsrc src 0 dc 0 ac 1
rsrc src rfin 50

* current probe into node D, off during the gain run
iprobe 0 xdut.d dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 801 2e9 6e9
wrdata pick_gain.txt v(out)
alter vsrc ac = 0
alter iprobe ac = 1
ac lin 801 2e9 6e9
wrdata pick_node.txt v(xdut.d)
.endc
.end
