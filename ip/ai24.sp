* tafnotch active inductor, 2.44 GHz trap
.subckt ai24 a it vdd vss
* tuning reference and mirrored loads
xp0 it it vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2    $ diode for the DAC current, 32 uA a finger at code 8
xp4 x it vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7    $ 7:2 copy, long for output resistance at x
xpa a it vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6    $ 6:2 copy, feeds the port's dc sink
xdc it vdd cap_cmim w=10u l=10u                    $ holds the mirror gate quiet at rf

* first transconductor, integrating into x
xm4 x a vss vss sg13_lv_nmos w=12u l=0.26u ng=4    $ 0.26 um for output resistance at x, which sets the loss

* second transconductor: pmos into an nmos mirror, output on the port
xm5 y x vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4    $ carries the port current, sets x near vdd - vsg
xmd y y vss vss sg13_lv_nmos w=8u l=0.13u ng=4     $ fast diode, keeps the pole at y high
xm7 a y vss vss sg13_lv_nmos w=8u l=0.13u ng=4     $ 1:1 output, drain is the port

* wire load
xwa a vss cparasitic c=2f
xwx x vss cparasitic c=2f
xwy y vss cparasitic c=1f
.ends ai24
