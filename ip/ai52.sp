* tafnotch active inductor, 5.25 GHz trap
.subckt ai52 a it vdd vss

* tuning reference and mirrored currents
xp0 it it vdd vdd sg13_lv_pmos w=3u l=0.26u ng=3     $ DAC current diode, short: the port and x must stay small
xp4 x it vdd vdd sg13_lv_pmos w=21u l=0.26u ng=9     $ 7:1 copy, cascode load
xpa a it vdd vdd sg13_lv_pmos w=18u l=0.26u ng=9     $ 6:1 copy, dc feed of the port, sunk again by xm7
xpc vc it vdd vdd sg13_lv_pmos w=2u l=0.26u          $ 2:3 copy for the cascode bias
xdc it vdd cap_cmim w=10u l=10u                      $ holds the mirror gate quiet at rf

* cascode bias: a diode plus an rppd drop sets xm4's vds near 0.3 V
xrc vc vcd vss rppd w=0.5u l=38u                     $ about 19 kohm
xmc vcd vcd vss vss sg13_lv_nmos w=2u l=0.5u         $ also the gate reference of xms
xcc vc vss cap_cmim w=6u l=6u                        $ ac ground for the cascode gate

* gain-boosted transconductor: xm4 with cascode xm6 integrating into x
xm4 s6 a vss vss sg13_lv_nmos w=10u l=0.13u ng=5     $ 40 uA/um, small gate for little port capacitance
xm6 x vc s6 vss sg13_lv_nmos w=10u l=0.13u ng=5      $ cascode, also removes xm4's Miller capacitance from the port

* feedback resistor with level shift
* R_F carries xms's 20 uA, so x sits 0.3 V above xm5's gate and the cascode fits.
xrf x g5 vss rppd w=0.5u l=30u                       $ about 15 kohm
xcf x g5 cap_cmim w=10u l=10u                        $ 150 fF, ten times xm5's gate
xms g5 vcd vss vss sg13_lv_nmos w=1.5u l=0.5u        $ level-shift current

* second transconductor: pmos into an nmos mirror, output on the port
xm5 y g5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4      $ dense, for little capacitance at x
xmd y y vss vss sg13_lv_nmos w=6u l=0.13u ng=3       $ fast diode, keeps the pole at y high
xm7 a y vss vss sg13_lv_nmos w=6u l=0.13u ng=3       $ 1:1 output, drain is the port

* port damping
* The mirror's lag makes the series loss negative, growing as f squared; a port
* shunt adds loss that grows the same way. It is sized for ff_cold, where the
* drawn cell has least loss, so Q at tt is only near 5.
xrs a sh vss rppd w=1u l=3.75u                       $ about 1.0 kohm: the ff_cold kick ring at code 15 is 0.3 mV after 11.5 ns
xcs sh vss cap_cmim w=15u l=15u                      $ ac ground for the shunt above 1 GHz
.ends ai52
