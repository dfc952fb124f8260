* tafnotch active inductor, 2.44 GHz trap
.subckt ai24 a it vdd vss

* tuning reference and mirrored currents
xp0 it it vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3     $ DAC current diode, 22 uA a finger at code 8
xp4 x it vdd vdd sg13_lv_pmos w=28u l=0.5u ng=12    $ 14:3 copy, cascode load; long for output resistance at x
xpa a it vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12    $ 4:1 copy, dc feed of the port, sunk again by xm7
xpc vc it vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2     $ 2:3 copy for the cascode bias
xdc it vdd cap_cmim w=10u l=10u                     $ holds the mirror gate quiet at rf

* cascode bias: a diode plus an rppd drop sets xm4's vds near 0.3 V
xrc vc vcd vss rppd w=0.5u l=24u                    $ about 12 kohm, 0.45 V at 37 uA
xmc vcd vcd vss vss sg13_lv_nmos w=2u l=0.5u        $ also the gate reference of xms
xcc vc vss cap_cmim w=6u l=6u                       $ ac ground for the cascode gate

* gain-boosted transconductor: xm4 with cascode xm6 integrating into x
xm4 s6 a vss vss sg13_lv_nmos w=12u l=0.13u ng=4    $ minimum length, its output resistance is boosted by xm6
xm6 x vc s6 vss sg13_lv_nmos w=12u l=0.13u ng=4     $ cascode, also removes xm4's Miller capacitance from the port

* feedback resistor with level shift
* R_F carries xms's 18 uA, so x sits 0.17 V above xm5's gate and the cascode fits
* at 1.08 V. xcf carries the signal across it.
xrf x g5 vss rppd w=0.5u l=19u                      $ about 9.5 kohm
xcf x g5 cap_cmim w=15u l=15u                       $ 340 fF, ten times xm5's gate
xms g5 vcd vss vss sg13_lv_nmos w=1u l=0.5u         $ level-shift current, half of xmc's

* second transconductor: pmos into an nmos mirror, output on the port
xm5 y g5 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4    $ carries the port current
xmd y y vss vss sg13_lv_nmos w=8u l=0.13u ng=4      $ fast diode, keeps the pole at y high
xm7 a y vss vss sg13_lv_nmos w=8u l=0.13u ng=4      $ 1:1 output, drain is the port

* port damping
* The mirror's lag makes the series loss negative, growing as f squared; a port
* shunt adds loss that grows the same way and sets Q near 20 at the notch.
xrs a sh vss rppd w=1u l=4.2u                       $ about 1.3 kohm
xcs sh vss cap_cmim w=15u l=15u                     $ ac ground for the shunt above 1 GHz

* wire load
xwa a vss cparasitic c=2f
xwx x vss cparasitic c=2f
xwg g5 vss cparasitic c=1f
xwy y vss cparasitic c=1f
.ends ai24
