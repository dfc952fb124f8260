* tafnotch output follower
.subckt sfdrv D OUT VBSF VDD VSS
* wide for gm against the 200 fF mixer input
XMF VDD D OUT VSS sg13_lv_nmos w=150u l=0.13u ng=30
* 50x the bias diode
XMS OUT VBSF VSS VSS sg13_lv_nmos w=100u l=0.13u ng=50

* wire load
XCwire_out OUT VSS cparasitic c=15f
.ends sfdrv
