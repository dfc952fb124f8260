* tafnotch bench harness
* Each bench adds its own supply vdd, RF source at rfin and analyses.
.include $ROOT/ip/gainstage.sp
.include $ROOT/ip/trap24.sp
.include $ROOT/ip/trap52.sp
.include $ROOT/ip/tafnotch.sp

.param code24=8 code52=8
.func bit0(c) {floor(c)-2*floor(c/2)}
.func bit1(c) {floor(c/2)-2*floor(c/4)}
.func bit2(c) {floor(c/4)-2*floor(c/8)}
.func bit3(c) {floor(c/8)-2*floor(c/16)}

* reference current with finite output resistance
iref vdd iref 100u
riref vdd iref 200k

* code pins through 1 kohm, logic levels that follow the supply
ec24_0 c24_0d 0 vdd 0 {bit0(code24)}
ec24_1 c24_1d 0 vdd 0 {bit1(code24)}
ec24_2 c24_2d 0 vdd 0 {bit2(code24)}
ec24_3 c24_3d 0 vdd 0 {bit3(code24)}
ec52_0 c52_0d 0 vdd 0 {bit0(code52)}
ec52_1 c52_1d 0 vdd 0 {bit1(code52)}
ec52_2 c52_2d 0 vdd 0 {bit2(code52)}
ec52_3 c52_3d 0 vdd 0 {bit3(code52)}
rc24_0 c24_0d c24_0 1k
rc24_1 c24_1d c24_1 1k
rc24_2 c24_2d c24_2 1k
rc24_3 c24_3d c24_3 1k
rc52_0 c52_0d c52_0 1k
rc52_1 c52_1d c52_1 1k
rc52_2 c52_2d c52_2 1k
rc52_3 c52_3d c52_3 1k

* DUT
xdut rfin out iref c24_0 c24_1 c24_2 c24_3 c52_0 c52_1 c52_2 c52_3 vdd 0 tafnotch

* mixer-input model, its noise belongs to the mixer
cmix out 0 200f
rmix out 0 2k noisy=0
