* RC step response written as an ASCII raw file
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
set filetype=ascii
tran 10p 5n 0 10p
write rc_step.raw
.endc
.end
