* Parallel RLC tank at 4 GHz behind a 50 ohm source
vsrcn srcn 0 dc 0 ac 1
rsrcn srcn outn 50
rtank outn 0 200
ltank outn 0 1n
ctank outn 0 1.58p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 701 1g 8g
wrdata relief.txt v(outn)
.endc
.end
