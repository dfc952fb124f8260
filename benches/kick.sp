tafnotch ringing after a current kick
.include $ROOT/benches/harness.sp
vdd vdd 0 {vdd}
rsrc rfin 0 50

* 10 fC kicks into node D and into each trap's inductor port
* The peaked node D damps the traps' loop modes less than a resistive load, so a
* ring of Q near 80 at ff_cold needs 21.5 ns after the kick to fall below 1 mV.
ikick_d 0 xdut.d pulse(0 100u 1n 20p 20p 80p)
ikick_24 0 xdut.xtrap24.a pulse(0 100u 1n 20p 20p 80p)
ikick_52 0 xdut.xtrap52.a pulse(0 100u 1n 20p 20p 80p)

.control
set num_threads=1
set filetype=ascii

* sweep each DAC with the other at both ends
* Set trapezoidal integration after every reset, because reset restores the
* header's Gear, which damps a ring of Q 60 at this step a hundredfold.
foreach fixed 0 15
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code24=$code
    alterparam code52=$fixed
    reset
    option method=trap
    tran 3p 25n 22.5n 6p
    write kick_{$code}_{$fixed}.raw
    alterparam code24=$fixed
    alterparam code52=$code
    reset
    option method=trap
    tran 3p 25n 22.5n 6p
    write kick_{$fixed}_{$code}.raw
  end
end
.endc
.end
