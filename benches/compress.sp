tafnotch compression at 4 GHz
.include $ROOT/benches/harness.sp
vdd vdd 0 {vdd}

.param p_in=-29
.func emf_peak(p_dbm) {sqrt(8*50*exp(ln(10)*(p_dbm-30)/10))}
vsrc src 0 dc 0 ac 1 sin(0 {emf_peak(p_in)} 4e9)
rsrc src rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal reference
ac lin 11 3.95e9 4.05e9
wrdata compress_ac.txt v(out)

* one transient a level, 40 whole cycles after 10 ns of settling
save v(out) v(src) v(xdut.d) v(xdut.xtrap24.a) v(xdut.xtrap52.a)
tran 5p 20n 10n 5p
wrdata compress_m29.txt v(out) v(src) v(xdut.d) v(xdut.xtrap24.a) v(xdut.xtrap52.a)
alterparam p_in=-26
reset
tran 5p 20n 10n 5p
wrdata compress_m26.txt v(out) v(src) v(xdut.d) v(xdut.xtrap24.a) v(xdut.xtrap52.a)
alterparam p_in=-23
reset
tran 5p 20n 10n 5p
wrdata compress_m23.txt v(out) v(src) v(xdut.d) v(xdut.xtrap24.a) v(xdut.xtrap52.a)
.endc
.end
