tafnotch compression at 4 GHz
.include $ROOT/benches/harness.sp
vdd vdd 0 {vdd}

* One transient, four plateaus of the 4 GHz tone: -50 dBm for the small-signal
* reference, then -29, -26 and -23 dBm. Each plateau settles before its window.
.param settle=5n window=5n ramp=0.5n
.param seg={settle+window}
.func emf_peak(p_dbm) {sqrt(8*50*exp(ln(10)*(p_dbm-30)/10))}
venv env 0 pwl(0 {emf_peak(-50)} {seg} {emf_peak(-50)}
+ {seg+ramp} {emf_peak(-29)} {2*seg} {emf_peak(-29)}
+ {2*seg+ramp} {emf_peak(-26)} {3*seg} {emf_peak(-26)}
+ {3*seg+ramp} {emf_peak(-23)} {4*seg} {emf_peak(-23)})
bsrc tone 0 v = v(env)*sin(2*3.141592653589793*4e9*time)
vac src tone dc 0 ac 1
rsrc src rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain from .ac, for comparison only
ac lin 11 3.95e9 4.05e9
wrdata compress_ac.txt v(out)

save v(out) v(src) v(env) v(xdut.d) v(xdut.xtrap24.a) v(xdut.xtrap52.a)
tran 1p 40n 0 2p
wrdata compress.txt v(out) v(src) v(env) v(xdut.d) v(xdut.xtrap24.a) v(xdut.xtrap52.a)
.endc
.end
