* series RC one-port at 60 C, driven as the model decks drive a trap
r1 t m 30
c1 m 0 2p
.temp 60

vt24 e24 0 dc 0 ac 1
rt24 e24 t 100 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 801 2e9 6e9
let v24 = v(t)
let i24 = -i(vt24)
wrdata blocks_trap.txt v24 i24 e24
noise v(t) vt24 lin 801 2e9 6e9
setplot previous
wrdata blocks_trap_n.txt onoise_spectrum
.endc
.end
