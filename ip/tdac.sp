* tafnotch trap tuning DAC

* one steered unit: mirror and a switch pair that doubles as its cascode
* The switch gates swing between 0 and the cascode bias vcb, so the closed switch
* is a saturated cascode. An off unit dumps its current to vdd and no node floats.
* Keep the devices on iout narrow. iout is the inductor's mirror gate, and 170 fF
* more on it turned trap52's loss at f0 from +13 to -29 ohm.
.subckt tdac_unit iout gate bit bitn vcb vdd vss
xmu cs gate vss vss sg13_lv_nmos w=8u l=6u          $ long and large for matching between units
xon iout bit cs vss sg13_lv_nmos w=0.5u l=0.13u     $ cascode when on, as narrow as the earlier switch
xoff vdd bitn cs vss sg13_lv_nmos w=0.5u l=0.13u    $ dump side, same as xon
.ends tdac_unit

.subckt tdac iout irefd b0 b1 b2 b3 vdd vss
* reference, twenty-six units
* A plain diode: the long mirror's vgs sits close to the units' cascode source, so
* the reference and the units see nearly the same vds.
xmr irefd irefd vss vss sg13_lv_nmos w=208u l=6u ng=26       $ 26 units, code 8 then gives the 67 uA of the earlier DAC

* base current, twenty-seven units, always on
xbm bs irefd vss vss sg13_lv_nmos w=216u l=6u ng=27       $ 27 units, so the first code step stays under 2.4 % of f0
xbc iout vcb bs vss sg13_lv_nmos w=13.5u l=0.13u ng=9      $ 27 units of xon

* cascode bias
* A six-unit copy is turned round by a pmos mirror into a stack of two diodes: a
* replica of the cascodes at their current density, on a wide long diode whose vgs
* sets the cascodes' source, so the mirrors keep 100 mV above vdsat at ss_cold.
xcm cbn irefd vss vss sg13_lv_nmos w=48u l=6u ng=6       $ 6 units, enough to charge the cascode gates within the ramp
xcp cbn cbn vdd vdd sg13_lv_pmos w=48u l=2u               $ pmos diode of the turn-round
xcq vcb cbn vdd vdd sg13_lv_pmos w=48u l=2u               $ 1:1 copy into the bias stack
xcd vcb vcb cdm vss sg13_lv_nmos w=3u l=0.13u             $ 6 units of xon
xce cdm cdm vss vss sg13_lv_nmos w=40u l=4u               $ sets the cascodes' source level

* code inverters
* The switch gates swing from 0 to vcb. Each pull-down is driven at full swing, from
* the pin or from a vdd inverter, so it stays strong at ss_cold. The pmos wells sit
* on vcb, because with them on vdd the body effect leaves the pull-ups nearly off.
xf0n b0f b0 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ full-swing complement of the pin
xf0p b0f b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ twice the nmos
xn0n b0n b0 vss vss sg13_lv_nmos w=1u l=0.13u        $ pulls the dump switches off
xn0p b0n b0 vcb vcb sg13_lv_pmos w=2u l=0.13u        $ off while the pin sits above vcb
xp0n b0p b0f vss vss sg13_lv_nmos w=1u l=0.13u       $ pulls the output switches off
xp0p b0p b0f vcb vcb sg13_lv_pmos w=2u l=0.13u       $ charges up to eight switch gates from vcb

xf1n b1f b1 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ full-swing complement of the pin
xf1p b1f b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ twice the nmos
xn1n b1n b1 vss vss sg13_lv_nmos w=1u l=0.13u        $ pulls the dump switches off
xn1p b1n b1 vcb vcb sg13_lv_pmos w=2u l=0.13u        $ off while the pin sits above vcb
xp1n b1p b1f vss vss sg13_lv_nmos w=1u l=0.13u       $ pulls the output switches off
xp1p b1p b1f vcb vcb sg13_lv_pmos w=2u l=0.13u       $ charges up to eight switch gates from vcb

xf2n b2f b2 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ full-swing complement of the pin
xf2p b2f b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ twice the nmos
xn2n b2n b2 vss vss sg13_lv_nmos w=1u l=0.13u        $ pulls the dump switches off
xn2p b2n b2 vcb vcb sg13_lv_pmos w=2u l=0.13u        $ off while the pin sits above vcb
xp2n b2p b2f vss vss sg13_lv_nmos w=1u l=0.13u       $ pulls the output switches off
xp2p b2p b2f vcb vcb sg13_lv_pmos w=2u l=0.13u       $ charges up to eight switch gates from vcb

xf3n b3f b3 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ full-swing complement of the pin
xf3p b3f b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ twice the nmos
xn3n b3n b3 vss vss sg13_lv_nmos w=1u l=0.13u        $ pulls the dump switches off
xn3p b3n b3 vcb vcb sg13_lv_pmos w=2u l=0.13u        $ off while the pin sits above vcb
xp3n b3p b3f vss vss sg13_lv_nmos w=1u l=0.13u       $ pulls the output switches off
xp3p b3p b3f vcb vcb sg13_lv_pmos w=2u l=0.13u       $ charges up to eight switch gates from vcb

* binary-weighted units 1, 2, 4, 8
xu0_0 iout irefd b0p b0n vcb vdd vss tdac_unit
xu1_0 iout irefd b1p b1n vcb vdd vss tdac_unit
xu1_1 iout irefd b1p b1n vcb vdd vss tdac_unit
xu2_0 iout irefd b2p b2n vcb vdd vss tdac_unit
xu2_1 iout irefd b2p b2n vcb vdd vss tdac_unit
xu2_2 iout irefd b2p b2n vcb vdd vss tdac_unit
xu2_3 iout irefd b2p b2n vcb vdd vss tdac_unit
xu3_0 iout irefd b3p b3n vcb vdd vss tdac_unit
xu3_1 iout irefd b3p b3n vcb vdd vss tdac_unit
xu3_2 iout irefd b3p b3n vcb vdd vss tdac_unit
xu3_3 iout irefd b3p b3n vcb vdd vss tdac_unit
xu3_4 iout irefd b3p b3n vcb vdd vss tdac_unit
xu3_5 iout irefd b3p b3n vcb vdd vss tdac_unit
xu3_6 iout irefd b3p b3n vcb vdd vss tdac_unit
xu3_7 iout irefd b3p b3n vcb vdd vss tdac_unit

* output loading kept as the earlier DAC had it
* The inductors' loss at f0 was set with the earlier DAC on iout, whose triode
* switches put about 57 fF behind some 80 ohm there. This DAC alone shows 21 fF.
xrt iout tl vss rppd w=4u l=1.2u                           $ about 80 ohm
xct tl vss cap_cmim w=5u l=5u                              $ about 37 fF
.ends tdac
