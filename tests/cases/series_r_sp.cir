* Series resistor between two 50 ohm ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in out 30
v2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 11 0.5g 15g
wrdata series_r_sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
