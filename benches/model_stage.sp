tafnotch model blocks, gain stage as a two-port
.include $ROOT/ip/gainstage.sp
vdd vdd 0 {vdd}

* reference current and bias as the harness feeds them
iref vdd iref 100u
riref vdd iref 200k
xbias iref vb1 vcas ir24 ir52 vbsf vdd 0 bias
xref24 ir24 ir24 0 0 sg13_lv_nmos w=2u l=1u
xref52 ir52 ir52 0 0 sg13_lv_nmos w=2u l=1u

* stage, port 1 at G, port 2 at D, no top-level wire caps
xstage g d vb1 vcas vdd 0 gainstage

* Each port is a source behind a noiseless termination (R, series L, series C).
* The coupling caps are 1 mF: their admittance at 1 F swamps the ports' own by
* 13 decades and costs 1e-4 of the solution's accuracy, and the reader takes
* every termination from the port voltages and currents anyway.
vp1 e1 0 dc 0 ac 1
rp1 e1 p1r 1m noisy=0
lp1 p1r p1l 1f
cp1 p1l g 1m
vp2 e2 0 dc 0 ac 0
rp2 e2 p2r 1m noisy=0
cp2 p2r d 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Y: drive port 1 with port 2 shorted, then the other way round
ac lin 801 2e9 6e9
let v1 = v(g)
let v2 = v(d)
let i1 = -i(vp1)
let i2 = -i(vp2)
wrdata model_stage_y1.txt v1 v2 i1 i2 e1 e2
alter vp1 ac = 0
alter vp2 ac = 1
ac lin 801 2e9 6e9
let v1 = v(g)
let v2 = v(d)
let i1 = -i(vp1)
let i2 = -i(vp2)
wrdata model_stage_y2.txt v1 v2 i1 i2 e1 e2

* noise at D under each source termination at G, D held by 100 ohm
alter vp1 ac = 1
alter vp2 ac = 0
alter rp2 = 100
* The last termination is left out of the fit and checks it.
set rs = ( 20 200 50 100 1k 60 )
set ls = ( 1f 1f 4n 1f 1f 3n )
set cs = ( 1m 1m 1m 1p 1m 1m )
foreach k 1 2 3 4 5 6
  alter rp1 = $rs[$k]
  alter lp1 = $ls[$k]
  alter cp1 = $cs[$k]
  ac lin 801 2e9 6e9
  let v1 = v(g)
  let v2 = v(d)
  let i1 = -i(vp1)
  let i2 = -i(vp2)
  wrdata model_stage_t{$k}.txt v1 v2 i1 i2 e1 e2
  noise v(d) vp1 lin 801 2e9 6e9
  setplot previous
  wrdata model_stage_n{$k}.txt onoise_spectrum
end
.endc
.end
