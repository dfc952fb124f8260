* tafnotch active inductor, 2.44 GHz trap
.subckt ai24 a it vdd vss

* tuning reference and mirrored currents
xp0 it it vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3     $ DAC current diode, 22 uA a finger at code 8
xp4 x it vdd vdd sg13_lv_pmos w=28u l=0.5u ng=12    $ 14:3 copy, cascode load; long for output resistance at x
xpa a it vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12    $ 4:1 copy, dc feed of the port, sunk again by xm7
xpc vcd it vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2    $ 2:3 copy for the bias diode
xdc it vdd cap_cmim w=10u l=10u                     $ holds the mirror gate quiet at rf

* cascode bias, referred to vdd like x and the load above it
xmc vcd vcd vss vss sg13_lv_nmos w=2u l=0.5u        $ reference of the two sinks below
xmcs vc vcd vss vss sg13_lv_nmos w=2u l=0.5u        $ pulls the cascode gate below vdd
xrc vdd vc vss rppd w=0.5u l=4u                     $ about 2.2 kohm, 0.11 V at 50 uA
xcc vc vdd cap_cmim w=15u l=15u                     $ ac ground for the cascode gate; smaller lets the gate move and costs Q

* gain-boosted transconductor: xm4 with cascode xm6 integrating into x
xm4 s6 a vss vss sg13_lv_nmos w=12u l=0.13u ng=4    $ minimum length, its output resistance is boosted by xm6
xm6 x vc s6 vss sg13_lv_nmos w=20u l=0.13u ng=8     $ cascode, wide for its vdsat at ss_cold

* feedback resistor with level shift
* R_F carries xms's 21 uA, so x sits 0.24 V above xm5's gate and the cascode fits
* at 1.08 V. xcf carries the signal across it.
xrf x g5 vss rppd w=0.5u l=22u                      $ about 11 kohm
xcf x g5 cap_cmim w=15u l=15u                       $ 340 fF, ten times xm5's gate
xms g5 vcd vss vss sg13_lv_nmos w=1u l=0.5u         $ level-shift current, half of xmc's

* second transconductor: pmos into an nmos mirror, output on the port
xm5 y g5 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4    $ carries the port current
xmd y y vss vss sg13_lv_nmos w=8u l=0.13u ng=4      $ fast diode, keeps the pole at y high
xm7 a y vss vss sg13_lv_nmos w=8u l=0.13u ng=4      $ 1:1 output, drain is the port

* port damping
* The mirror's lag makes the series loss negative, growing as f squared; a port
* shunt adds loss that grows the same way. It is sized for ff_cold, where the
* drawn cell has least loss, so Q at tt is near 20.
xrs a sh vss rppd w=1u l=3.3u                       $ about 0.9 kohm: loss stays positive at ff_cold once drawn
xcs sh vss cap_cmim w=15u l=15u                     $ ac ground for the shunt above 1 GHz
.ends ai24
