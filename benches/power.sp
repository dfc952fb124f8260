tafnotch supply power
.include $ROOT/benches/harness.sp
vdd vdd 0 {vdd}

* quiet input
rsrc rfin 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam code24=15
alterparam code52=15
reset
save v(vdd) i(vdd)
tran 10p 30n 10n 50p
wrdata power.txt v(vdd) i(vdd)
.endc
.end
