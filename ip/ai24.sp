* tafnotch active inductor, 2.44 GHz trap
.subckt ai24 a it vdd vss

* tuning reference and mirrored currents
xp0 it it vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3     $ DAC current diode, 22 uA a finger at code 8
xp4 x it vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12    $ 4:1 copy, load of x; long for output resistance at x
xpa a it vdd vdd sg13_lv_pmos w=21u l=0.5u ng=12    $ 7:2 copy, dc feed of the port, sunk again by xm7
xpc vcd it vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2    $ 2:3 copy for the bias diode
xdc it vdd cap_cmim w=10u l=10u                     $ holds the mirror gate quiet at rf

* level-shift sink reference
xmc vcd vcd vss vss sg13_lv_nmos w=2u l=0.5u        $ reference of the level-shift sink

* transconductor integrating into x
xm4 x a vss vss sg13_lv_nmos w=16u l=0.26u ng=8     $ longer than minimum for output resistance at x without a cascode

* feedback resistor with level shift
* R_F carries xms's current, so x sits about 0.12 V above xm5's gate. A larger
* shift puts xp4 in triode at 1.32 V. xcf carries the signal across R_F.
xrf x g5 vss rppd w=0.5u l=12u                      $ about 6 kohm
xcf x g5 cap_cmim w=15u l=15u                       $ 340 fF, ten times xm5's gate
xms g5 vcd vss vss sg13_lv_nmos w=1u l=0.5u         $ level-shift current, half of xmc's

* second transconductor: pmos into an nmos mirror, output on the port
xm5 y g5 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4    $ carries the port current
xmd y y vss vss sg13_lv_nmos w=12u l=0.2u ng=6      $ fast diode, keeps the pole at y high
xm7 a y vss vss sg13_lv_nmos w=12u l=0.2u ng=6      $ 1:1 output, drain is the port; 0.2 um for output resistance there

* port damping
* The mirror's lag gives a negative series loss of about -X0*f/fp. A triode nmos
* shunt at the port, its gate on a diode fed from the DAC, cancels it with a term of the
* same device type and bias. The output conductances at x and at the port add
* loss when hot and at 1.08 V that the shunt does not follow, so the shunt is sized
* for positive loss at ff_cold and 1.32 V, and Q is low elsewhere.
xpr gt it vdd vdd sg13_lv_pmos w=2u l=0.5u          $ 1:3 copy of the DAC current for the replica
xmr gt gt vss vss sg13_lv_nmos w=1u l=0.13u         $ diode near xm4's current per square, sets the shunt's overdrive
xcr gt vss cap_cmim w=10u l=10u                     $ holds the shunt gate at rf
xmt sh gt vss vss sg13_lv_nmos w=3.3u l=0.13u       $ triode shunt, vds near 0
xcs a sh cap_cmim w=26u l=26u                       $ ac coupling of the shunt, about 1 pF

* wire load
xwa a vss cparasitic c=2f
xwx x vss cparasitic c=2f
xwg g5 vss cparasitic c=1f
xwy y vss cparasitic c=1f
xws sh vss cparasitic c=1f
.ends ai24
