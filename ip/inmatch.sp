* tafnotch input match, series resonator
.subckt inmatch RFIN G VSS
* series resonator
XCblock RFIN mid cap_cmim w=58u l=58u                     $ about 5 pF, large so that Cgs alone sets the loop Q
Xgate mid G coil_q10 l=2.9n                               $ resonates with Cgs near 3.9 GHz

* pad and wire load, placed at the ends only
XCwire_rf RFIN VSS cparasitic c=20f
XCwire_g G VSS cparasitic c=15f
.ends inmatch
