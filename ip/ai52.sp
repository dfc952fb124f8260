* tafnotch active inductor, 5.25 GHz trap
.subckt ai52 a it vdd vss

* tuning reference and mirrored currents
xp0 it it vdd vdd sg13_lv_pmos w=2.7u l=0.26u ng=3     $ DAC current diode, short: the port and x must stay small
xp4 x it vdd vdd sg13_lv_pmos w=21u l=0.26u ng=9       $ 7.8:1 copy, cascode load; sets f0 at code 8 with xp0
xpa a it vdd vdd sg13_lv_pmos w=18u l=0.26u ng=9       $ 6.7:1 copy, dc feed of the port, sunk again by xm7
xpc vc it vdd vdd sg13_lv_pmos w=1.5u l=0.26u          $ cascode-bias copy, in triode below about 1.3 V
xpm vm it vdd vdd sg13_lv_pmos w=1u l=0.26u            $ level-shift copy, saturated at every supply
xdc it vdd cap_cmim w=10u l=10u                        $ holds the mirror gate quiet at rf

* cascode bias: a diode plus an rppd drop
* The drop takes xpc out of saturation, so vc rises to 0.1 to 0.15 V under vdd
* at 1.08 V, the highest level the copy can reach there.
xrc vc vcd vss rppd w=0.5u l=50u                       $ about 25 kohm
xmc vcd vcd vss vss sg13_lv_nmos w=2u l=0.5u
xcc vc vss cap_cmim w=6u l=6u                          $ ac ground for the cascode gate

* gain-boosted transconductor: xm4 with cascode xm6 integrating into x
xm4 s6 a vss vss sg13_lv_nmos w=10u l=0.13u ng=5       $ 40 uA/um, small gate for little port capacitance
xm6 x vc s6 vss sg13_lv_nmos w=24u l=0.13u ng=12       $ wide, so its vgs leaves xm4 saturated at 1.08 V

* feedback resistor with level shift
* R_F carries xms's current, about 0.28 of IT from a saturated copy, so x sits
* above xm5's gate by the same amount at every supply.
xrf x g5 vss rppd w=0.5u l=30u                         $ about 15 kohm
xcf x g5 cap_cmim w=10u l=10u                          $ 150 fF, ten times xm5's gate
xmm vm vm vss vss sg13_lv_nmos w=2u l=0.5u             $ level-shift reference diode
xms g5 vm vss vss sg13_lv_nmos w=1.5u l=0.5u           $ level-shift current

* second transconductor: pmos into an nmos mirror, output on the port
* xrg puts a zero on the mirror's pole at y, a lead that offsets part of the
* loop's lag and raises f0 at a given current.
xm5 y g5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4        $ dense, for little capacitance at x
xmd y yg vss vss sg13_lv_nmos w=6u l=0.13u ng=3        $ fast diode, its gate behind xrg
xrg y yg vss rppd w=1u l=3.75u                         $ about 1 kohm; longer widens the loss spread over temperature
xm7 a y vss vss sg13_lv_nmos w=6u l=0.13u ng=3         $ 1:1 output, drain is the port

* port damping
* The loop's own conductance at the notch is negative, most of all at high
* supply and cold, at every process. A short triode nmos with its gate on vdd
* follows that, where an rppd shunt stays flat and moves with the resistor
* corner. The nmos needs its source on vss, so xcs sits on the port side and
* sh is port wiring at rf. The loss is steep in the width: 0.05 um on xmn
* moves it about 170 ohm at tt.
xcs a sh cap_cmim w=15u l=15u                          $ ac coupling of the damping
xmn sh vdd vss vss sg13_lv_nmos w=0.5u l=0.13u         $ triode, about 1.5 kohm at 1.2 V; positive loss at 1.32 V, -40 C
.ends ai52
