* Series RLC between 50 ohm ports written as an ASCII raw file
vsrc src 0 dc 0 ac 1
rsrc src in 50
r1 in a 20
l1 a b 5n
c1 b out 0.5p
rload out 0 50

.control
set num_threads=1
set filetype=ascii
ac lin 101 1g 6g
write rlc_ac.raw
.endc
.end
