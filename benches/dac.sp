tafnotch trap DAC alone
vdd vdd 0 {vdd}

* reference as the bias block feeds it, output held where the inductor's diode sits
iref vdd irefd 50u
vout out 0 dc {vdd - 0.5}

* code pins through 1 kohm
.param code=0
.func bit(c, n) {floor(c/2**n)-2*floor(c/2**(n+1))}
eb0 b0d 0 vdd 0 {bit(code, 0)}
eb1 b1d 0 vdd 0 {bit(code, 1)}
eb2 b2d 0 vdd 0 {bit(code, 2)}
eb3 b3d 0 vdd 0 {bit(code, 3)}
rb0 b0d b0 1k
rb1 b1d b1 1k
rb2 b2d b2 1k
rb3 b3d b3 1k

xdut out irefd b0 b1 b2 b3 vdd 0 tdac

.control
set num_threads=1
let current = vector(16)
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$value
  reset
  op
  let current[$value] = -1e6 * i(vout)
end
let step = vector(15)
let k = 0
while k < 15
  let step[k] = current[k + 1] - current[k]
  let k = k + 1
end
let low = current[0]
let middle = current[8]
let high = current[15]
let least = vecmin(step)
let most = vecmax(step)
echo "iout_c0_ua = $&low"
echo "iout_c8_ua = $&middle"
echo "iout_c15_ua = $&high"
echo "step_min_ua = $&least"
echo "step_max_ua = $&most"
.endc
.end
