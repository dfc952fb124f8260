* tafnotch input match, series resonator
.subckt inmatch RFIN G VSS
* large DC block, so that Cgs alone sets the loop Q
XCblock RFIN mid cap_cmim w=58u l=58u
* resonates the gate loop near 3.9 GHz
Xgate mid G coil_q10 l=2.9n

* pad and wire load, placed at the ends only
XCwire_rf RFIN VSS cparasitic c=20f
XCwire_g G VSS cparasitic c=15f
.ends inmatch
