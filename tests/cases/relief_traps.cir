* The 4 GHz tank with series traps at 2.47 and 5.17 GHz
vsrcn srcn 0 dc 0 ac 1
rsrcn srcn outn 50
rtank outn 0 200
ltank outn 0 1n
ctank outn 0 1.58p

* trap just below the upper edge of 2.40 to 2.48 GHz
r24 outn t24a 5
l24 t24a t24b 10n
c24 t24b 0 0.4152p

* trap just above the lower edge of 5.15 to 5.35 GHz
r52 outn t52a 5
l52 t52a t52b 5n
c52 t52b 0 0.1895p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 701 1g 8g
wrdata relief.txt v(outn)
.endc
.end
