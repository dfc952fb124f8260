* tafnotch gain stage
.subckt gainstage G D VB1 VCAS VDD VSS
Xpair G S D VCAS VSS gm_pair
* degeneration
Xdegen S VSS coil_q10 l=0.8n                              $ sets the real part of the input impedance near 50 ohm

* load
Xload D load coil_q10 l=4n                                $ resonates node D's capacitance near the upper band edge
XRload load VDD VSS rppd w=13u l=2u                       $ flattens the load across the band

* gate bias feed
XRbias VB1 G VSS rppd w=1u l=38u                          $ about 10 kohm, keeps its noise off the gate
.ends gainstage
