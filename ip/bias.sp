* tafnotch bias mirror
.subckt bias IREF VB1 VCAS IR24 IR52 VBSF VDD VSS
* gain pair replica
XRcas IREF VB1 VSS rppd w=1u l=13u                        $ its drop sets the replica cascode vds
XM2R VB1 IREF rx VSS sg13_lv_nmos w=4u l=0.13u ng=1       $ replica of M2 at 1/40 width
XM1R rx VB1 VSS VSS sg13_lv_nmos w=9.5u l=0.13u ng=2      $ replica of M1, trimmed for 4 mA in M1

* half-scale copy feeding the PMOS reference
XM3C pcas IREF m3x VSS sg13_lv_nmos w=2u l=0.13u ng=1     $ cascode of the half-scale copy
XM3 m3x VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1        $ half-scale copy of the replica current

* wide-swing PMOS reference
XP1 p1x pgate VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2      $ PMOS reference, long for matching with its copies
XP1C pgate pcas p1x VDD sg13_lv_pmos w=10u l=0.5u ng=2    $ wide-swing cascode of the reference
XRpcas pgate pcas VSS rppd w=1u l=15u                     $ sets the PMOS cascode vds

* trap reference, holds the inductors' bias over corners
Xtrapref IR24 IR52 VDD VSS trapref

* follower sink reference
XPS psx pgate VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2      $ 1:1 copy for the follower sink
XPSC VBSF pcas psx VDD sg13_lv_pmos w=10u l=0.5u ng=2     $ cascode of that copy
XMSD VBSF VBSF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1     $ follower sink diode, 1/50 of XMS

* cascode gate filter, keeps reference noise off M2
XRfilt IREF VCAS VSS rppd w=1u l=38u                      $ about 10 kohm, with XCfilt a pole near 8 MHz
XCfilt VCAS VSS cap_cmim w=36u l=36u                      $ about 2 pF

* bias decoupling
XCvb1 VB1 VSS cap_cmim w=26u l=26u                        $ about 1 pF, holds VB1 at RF
XCvbsf VBSF VSS cap_cmim w=26u l=26u                      $ about 1 pF, holds VBSF at RF
.ends bias
