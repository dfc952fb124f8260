* tafnotch gain transistors, cascode pair
.subckt gm_pair G S D VCAS VSS
* gain pair
XM1 X G S VSS sg13_lv_nmos w=400u l=0.13u ng=80           $ Cgs sized for the match bandwidth, 5 um fingers
XM2 D VCAS X VSS sg13_lv_nmos w=160u l=0.13u ng=32        $ same current density at 40 % width, keeps the pole at X high

* Bypass the cascode gate locally. Without it Cgd2 lifts VCAS and the
* load's reactance reaches the input, which costs S11 at 4.8 GHz.
XCvcas VCAS VSS cap_cmim w=58u l=58u                      $ about 5 pF local bypass of VCAS
.ends gm_pair
