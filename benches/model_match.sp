tafnotch model blocks, input blocking cap and the corner temperature
* blocking cap of the input match, driven from 1 V with its other end grounded
vz e1 0 dc 0 ac 1
xcblock e1 0 cap_cmim w=58u l=58u

* the simulator's own temperature, in Celsius
btemp temp_c 0 v = temper
rtemp temp_c 0 1k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 801 2e9 6e9
let i1 = -i(vz)
wrdata model_cblock.txt e1 i1

* two points, because the reader takes no single-row table
dc vz 0 1 1
wrdata model_temp.txt v(temp_c)
.endc
.end
