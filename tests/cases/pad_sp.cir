* 3 dB pad between two 50 ohm ports
.include pad3db.lib
v1 in 0 dc 0 ac 1 portnum 1 z0 50
xpad in out pad3db
v2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 11 0.5g 15g
wrdata pad_sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
