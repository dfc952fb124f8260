* tafnotch gain stage
.subckt gainstage G D VB1 VCAS VDD VSS
Xpair G S D VCAS VSS gm_pair
* degeneration
Xdegen S VSS coil_q10 l=0.8n                              $ sets the real part of the input impedance near 50 ohm

* peaked load
* The tank peaks node D near 4 GHz, so the WLAN bands already sit 8 to 9 dB
* (2.4 GHz) and 5 to 9 dB (5.2 GHz) down before the traps. Its impedance level,
* not the pair's current, holds node D near 0.28 V peak at -23 dBm.
Xload D load coil_q10 l=2.4n                              $ with Cd and node D's own capacitance, resonates near 4 GHz
XRload load VDD VSS rppd w=24u l=0.5u                     $ about 10 ohm with the contacts, tank Q near 5
XCd D VSS cap_cmim w=15.5u l=15.5u                        $ about 370 fF, lowers the tank's impedance level for the swing

* gate bias feed
XRbias VB1 G VSS rppd w=1u l=38u                          $ about 10 kohm, keeps its noise off the gate
.ends gainstage
