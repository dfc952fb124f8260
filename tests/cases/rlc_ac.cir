* Series RLC between a 50 ohm source and a 50 ohm load
vsrc src 0 dc 0 ac 1
rsrc src in 50
r1 in a 20
l1 a b 5n
c1 b out 0.5p
rload out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1001 1g 6g
wrdata rlc_ac.txt v(out) v(in)
.endc
.end
