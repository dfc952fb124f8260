* tafnotch output follower
.subckt sfdrv D OUT VBSF VDD VSS
* follower and sink
XMF VDD G OUT VSS sg13_lv_nmos w=150u l=0.13u ng=30       $ wide for gm against the 200 fF mixer input

* A follower loaded by a capacitance shows a negative resistance at its gate
* above the band. The series gate resistor keeps node D's real part positive.
XRG D G VSS rppd w=4u l=0.8u                             $ about 50 ohm
XMS OUT VBSF VSS VSS sg13_lv_nmos w=100u l=0.13u ng=50    $ 50 times the bias diode

* wire load
XCwire_out OUT VSS cparasitic c=15f
.ends sfdrv
