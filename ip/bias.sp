* tafnotch bias mirror
.subckt bias IREF VB1 VCAS IR24 IR52 VBSF VDD VSS
* gain pair replica near 1/40, trimmed for 4 mA in M1; the drop across Rcas sets its vds
XRcas IREF VB1 VSS rppd w=1u l=13u
XM2R VB1 IREF rx VSS sg13_lv_nmos w=4u l=0.13u ng=1
XM1R rx VB1 VSS VSS sg13_lv_nmos w=9.5u l=0.13u ng=2

* half-scale copy feeding the PMOS reference
XM3C pcas IREF m3x VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM3 m3x VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1

* wide-swing PMOS reference, Rpcas sets the cascode vds
XP1 p1x pgate VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
XP1C pgate pcas p1x VDD sg13_lv_pmos w=10u l=0.5u ng=2
XRpcas pgate pcas VSS rppd w=1u l=15u

* DAC reference outputs
XP24 p24x pgate VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
XP24C IR24 pcas p24x VDD sg13_lv_pmos w=10u l=0.5u ng=2
XP52 p52x pgate VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
XP52C IR52 pcas p52x VDD sg13_lv_pmos w=10u l=0.5u ng=2

* follower sink reference
XPS psx pgate VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
XPSC VBSF pcas psx VDD sg13_lv_pmos w=10u l=0.5u ng=2
XMSD VBSF VBSF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* cascode gate filter, keeps reference noise off M2
XRfilt IREF VCAS VSS rppd w=1u l=38u
XCfilt VCAS VSS cap_cmim w=36u l=36u

* bias decoupling
XCvb1 VB1 VSS cap_cmim w=26u l=26u
XCvbsf VBSF VSS cap_cmim w=26u l=26u
.ends bias
