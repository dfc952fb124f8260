* tafnotch gain stage
.subckt gainstage G D VB1 VCAS VDD VSS
Xpair G S D VCAS VSS gm_pair
* sets the real part of the input impedance
Xdegen S VSS coil_q10 l=0.8n

* load coil resonates the traps' capacitance near the upper band edge
Xload D load coil_q10 l=4n
XRload load VDD VSS rppd w=13u l=2u

* gate bias feed, high enough to keep its noise off the gate
XRbias VB1 G VSS rppd w=1u l=38u
.ends gainstage
