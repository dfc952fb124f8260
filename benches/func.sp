tafnotch three-tone transient
.include $ROOT/benches/harness.sp
vdd vdd 0 {vdd}

* tones on a 10 MHz grid, so the 100 ns window holds whole cycles of each
.param p_wanted=-60 p_blocker=-40
.func emf_peak(p_dbm) {sqrt(8*50*exp(ln(10)*(p_dbm-30)/10))}
v4g0 s1 0 dc 0 ac 1 sin(0 {emf_peak(p_wanted)} 4e9)
v2g44 s2 s1 dc 0 sin(0 {emf_peak(p_blocker)} 2.44e9)
v5g25 src s2 dc 0 sin(0 {emf_peak(p_blocker)} 5.25e9)
rsrc src rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain at 4 GHz
ac lin 3 3.99e9 4.01e9
wrdata func_ac.txt v(out)

* Trapezoidal integration keeps the traps' rings; Gear at this step would
* damp them and fill the notches.
option method=trap
save v(out) v(src)
tran 2.5p 120n 20n 5p
wrdata func.txt v(out) v(src)
.endc
.end
