* tafnotch active inductor, 5.25 GHz trap
.subckt ai52 a it vdd vss
* tuning reference and mirrored loads
xp0 it it vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2   $ diode for the DAC current, 32 uA a finger at code 8
xp4 x it vdd vdd sg13_lv_pmos w=14u l=0.26u ng=7   $ 7:2 copy, load of the integrating node
xpa a it vdd vdd sg13_lv_pmos w=12u l=0.26u ng=6   $ 6:2 copy, feeds the port's dc sink
xdc it vdd cap_cmim w=10u l=10u                    $ holds the mirror gate quiet at rf

* first transconductor, integrating into x
xm4 x a vss vss sg13_lv_nmos w=8u l=0.13u ng=4     $ dense, for little port capacitance

* second transconductor: pmos into an nmos mirror, output on the port
xm5 y x vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4     $ dense, for little capacitance at x
xmd y y vss vss sg13_lv_nmos w=5u l=0.13u ng=2     $ fast diode, keeps the pole at y high
xm7 a y vss vss sg13_lv_nmos w=5u l=0.13u ng=2     $ 1:1 output, drain is the port

* port damping
* The mirror's delay makes the inductor's loss negative toward its self-resonance;
* this shunt cancels it and sets the depth at 5.25 GHz.
xrs a sh vss rppd w=1u l=9.2u                      $ about 2.4 kohm
xcs sh vss cap_cmim w=15u l=15u                    $ ac ground for the shunt above 1 GHz

* wire load
xwa a vss cparasitic c=2f
xwx x vss cparasitic c=2f
xwy y vss cparasitic c=1f
.ends ai52
