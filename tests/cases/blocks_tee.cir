* RL tee two-port at 60 C, only the shared resistor noisy
* port 1 arm
r1 a x 30 noisy=0
l1 x m 2n
* port 2 arm
r2 b m 80 noisy=0
* shared resistor to ground
r3 m 0 40
.temp 60

* port terminations as in the model decks
vp1 e1 0 dc 0 ac 1
rp1 e1 p1r 1m noisy=0
lp1 p1r p1l 1f
cp1 p1l a 1m
vp2 e2 0 dc 0 ac 0
rp2 e2 p2r 1m noisy=0
cp2 p2r b 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 801 2e9 6e9
let v1 = v(a)
let v2 = v(b)
let i1 = -i(vp1)
let i2 = -i(vp2)
wrdata blocks_tee_y1.txt v1 v2 i1 i2 e1 e2
alter vp1 ac = 0
alter vp2 ac = 1
ac lin 801 2e9 6e9
let v1 = v(a)
let v2 = v(b)
let i1 = -i(vp1)
let i2 = -i(vp2)
wrdata blocks_tee_y2.txt v1 v2 i1 i2 e1 e2
alter vp1 ac = 1
alter vp2 ac = 0
alter rp2 = 100
set rs = ( 20 200 50 100 1k 60 )
set ls = ( 1f 1f 4n 1f 1f 3n )
set cs = ( 1m 1m 1m 1p 1m 1m )
foreach k 1 2 3 4 5 6
  alter rp1 = $rs[$k]
  alter lp1 = $ls[$k]
  alter cp1 = $cs[$k]
  ac lin 801 2e9 6e9
  let v1 = v(a)
  let v2 = v(b)
  let i1 = -i(vp1)
  let i2 = -i(vp2)
  wrdata blocks_tee_t{$k}.txt v1 v2 i1 i2 e1 e2
  noise v(b) vp1 lin 801 2e9 6e9
  setplot previous
  wrdata blocks_tee_n{$k}.txt onoise_spectrum
end
.endc
.end
