* tafnotch top
.subckt tafnotch rfin out iref c24_0 c24_1 c24_2 c24_3 c52_0 c52_1 c52_2 c52_3 vdd vss

* signal path
xmatch rfin g vss inmatch
xstage g d vb1 vcas vdd vss gainstage
xdrv d out vbsf vdd vss sfdrv

* notch traps at node D
xtrap24 d c24_0 c24_1 c24_2 c24_3 ir24 vdd vss trap24
xtrap52 d c52_0 c52_1 c52_2 c52_3 ir52 vdd vss trap52

* bias
xbias iref vb1 vcas ir24 ir52 vbsf vdd vss bias

* wire loads between blocks
* These stay when the leaves are replaced by extracted netlists, because the
* level nets belong to no drawn cell.
xwire_g g vss cparasitic c=4f          ; match output to M1 gate, short
xwire_d d vss cparasitic c=15f         ; stage drain to both trap caps and follower gate
xwire_out out vss cparasitic c=8f      ; follower source to the mixer input pin
xwire_ir24 ir24 vss cparasitic c=2f    ; bias to DAC reference
xwire_ir52 ir52 vss cparasitic c=2f    ; bias to DAC reference
.ends tafnotch
