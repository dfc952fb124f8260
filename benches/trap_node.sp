* trap testbench harness: node D, bias and code pins
* Each bench adds the trap under test between t and AC ground, on supply vddt
* and reference ir24 or ir52, and a stand-in diode on the other reference.

* supplies, one of them for the trap alone
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}

* reference current through the bias block, each trap reference through an ammeter
iref vdd iref 100u
riref vdd iref 200k
xbias iref vb1 vcas ir24b ir52b vbsf vdd 0 bias
vir24 ir24b ir24 0
vir52 ir52b ir52 0
xwire_ir24 ir24 0 cparasitic c=2f
xwire_ir52 ir52 0 cparasitic c=2f

* node D as the gain stage presents it, source quiet
vrf rfs 0 dc 0
rrf rfs rfin 50
xmatch rfin g 0 inmatch
xstage g d vb1 vcas vdd 0 gainstage
xdrv d out vbsf vdd 0 sfdrv
xwire_g g 0 cparasitic c=4f
xwire_d d 0 cparasitic c=15f
xwire_out out 0 cparasitic c=8f
cmix out 0 200f
rmix out 0 2k

* probe current into D and the trap current
iin 0 d dc 0 ac 1
vm d t 0

* code pins through 1 kohm, code 8 until the control block sets them
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 {vdd}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

.include $ROOT/ip/gainstage.sp
