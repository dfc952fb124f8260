tafnotch model blocks, trap admittance and noise at every code
.include $ROOT/ip/trap24.sp
.include $ROOT/ip/trap52.sp
vdd vdd 0 {vdd}

* reference current as the harness feeds it
iref vdd iref 100u
riref vdd iref 200k
xbias iref vb1 vcas ir24 ir52 vbsf vdd 0 bias

* code pins through 1 kohm
.param code=8
.func bit(c, n) {floor(c/2**n)-2*floor(c/2**(n+1))}
eb0 b0d 0 vdd 0 {bit(code, 0)}
eb1 b1d 0 vdd 0 {bit(code, 1)}
eb2 b2d 0 vdd 0 {bit(code, 2)}
eb3 b3d 0 vdd 0 {bit(code, 3)}
rb0 b0d b0 1k
rb1 b1d b1 1k
rb2 b2d b2 1k
rb3 b3d b3 1k

* each trap driven at its node D end through a noiseless 100 ohm
vt24 e24 0 dc 0 ac 1
vt52 e52 0 dc 0 ac 1
rt24 e24 t24 100 noisy=0
rt52 e52 t52 100 noisy=0
xt24 t24 b0 b1 b2 b3 ir24 vdd 0 trap24
xt52 t52 b0 b1 b2 b3 ir52 vdd 0 trap52

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$value
  reset
  ac lin 801 2e9 6e9
  let v24 = v(t24)
  let v52 = v(t52)
  let i24 = -i(vt24)
  let i52 = -i(vt52)
  wrdata model_traps_{$value}.txt v24 i24 e24 v52 i52 e52
  noise v(t24) vt24 lin 801 2e9 6e9
  setplot previous
  wrdata model_traps_n24_{$value}.txt onoise_spectrum
  noise v(t52) vt52 lin 801 2e9 6e9
  setplot previous
  wrdata model_traps_n52_{$value}.txt onoise_spectrum
end
.endc
.end
