* tafnotch trap tuning DAC

* one steered unit of 2 uA: mirror, cascode, switch pair
* The switches sit above the cascode so that an off unit dumps its current to
* vdd and no node of it floats.
.subckt tdac_unit iout gate bit bitn vdd vss
xmu src gate vss vss sg13_lv_nmos w=0.5u l=2u      $ long for matching between units
xmc cas gate src vss sg13_lv_nmos w=0.5u l=0.5u    $ four times the mirror's w/l, so it stays saturated
xon iout bit cas vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum length, little drop when closed
xoff vdd bitn cas vss sg13_lv_nmos w=0.5u l=0.13u  $ dump side, same as xon
.ends tdac_unit

.subckt tdac iout irefd b0 b1 b2 b3 vdd vss
* reference stack, twenty-five units wide
* The cascode shares the mirror gate (self-cascode), so no second bias current is
* needed and the output keeps about 0.3 V of compliance.
xmr rs irefd vss vss sg13_lv_nmos w=12.5u l=2u ng=5       $ 25 units of xmu
xrc rc irefd rs vss sg13_lv_nmos w=12.5u l=0.5u ng=5      $ 25 units of xmc
xrs irefd vdd rc vss sg13_lv_nmos w=12.5u l=0.13u ng=5   $ closed switch replica

* base current, twenty-seven units, always on
xbm bsrc irefd vss vss sg13_lv_nmos w=13.5u l=2u ng=9      $ 27 units, code 8 centres f0 and every step stays under 2.4 %
xbc bcas irefd bsrc vss sg13_lv_nmos w=13.5u l=0.5u ng=9   $ 27 units of xmc
xbs iout vdd bcas vss sg13_lv_nmos w=13.5u l=0.13u ng=9   $ always-closed switch, matches the units' drop

* code inverters
xi0p b0n b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ twice the nmos for a balanced threshold
xi0n b0n b0 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ minimum, drives only switch gates
xi1p b1n b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ twice the nmos for a balanced threshold
xi1n b1n b1 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ minimum, drives only switch gates
xi2p b2n b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ twice the nmos for a balanced threshold
xi2n b2n b2 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ minimum, drives only switch gates
xi3p b3n b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ twice the nmos for a balanced threshold
xi3n b3n b3 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ minimum, drives only switch gates

* binary-weighted units 1, 2, 4, 8
xu0_0 iout irefd b0 b0n vdd vss tdac_unit
xu1_0 iout irefd b1 b1n vdd vss tdac_unit
xu1_1 iout irefd b1 b1n vdd vss tdac_unit
xu2_0 iout irefd b2 b2n vdd vss tdac_unit
xu2_1 iout irefd b2 b2n vdd vss tdac_unit
xu2_2 iout irefd b2 b2n vdd vss tdac_unit
xu2_3 iout irefd b2 b2n vdd vss tdac_unit
xu3_0 iout irefd b3 b3n vdd vss tdac_unit
xu3_1 iout irefd b3 b3n vdd vss tdac_unit
xu3_2 iout irefd b3 b3n vdd vss tdac_unit
xu3_3 iout irefd b3 b3n vdd vss tdac_unit
xu3_4 iout irefd b3 b3n vdd vss tdac_unit
xu3_5 iout irefd b3 b3n vdd vss tdac_unit
xu3_6 iout irefd b3 b3n vdd vss tdac_unit
xu3_7 iout irefd b3 b3n vdd vss tdac_unit

* wire load
xwi iout vss cparasitic c=3f
xwr irefd vss cparasitic c=2f
.ends tdac
