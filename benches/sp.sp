tafnotch input match
.include $ROOT/benches/harness.sp
vdd vdd 0 {vdd}

* port 1 at rfin; rfin is DC-blocked, so 0 V is its own level
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50

* ngspice's sp needs two ports, so port 2 terminates a 50 ohm dummy
vport2 dummy 0 dc 0 ac 0 portnum 2 z0 50
rdummy dummy 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 341 1.5e9 8.3e9
wrdata sp.txt s_1_1
.endc
.end
