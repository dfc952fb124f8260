* Series RLC between two 50 ohm ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in a 20
l1 a b 5n
c1 b out 0.5p
v2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 1001 1g 6g
wrdata rlc_sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
