tafnotch supply ramp
.include $ROOT/benches/harness.sp
rsrc rfin 0 50

* The operating point takes the DC value and the transients the ramp, so all
* three come from this one source.
.param rise=20n
vdd vdd 0 dc {vdd} pwl(0 0 {rise} {vdd})

.control
set num_threads=1
set filetype=ascii

foreach code 0 15
  alterparam code24=$code
  alterparam code52=$code
  alterparam rise=20n
  reset
  op
  write ramp_op_{$code}_{$code}.raw

  * Fast ramp, long enough for the trap reference to settle. Trapezoidal
  * integration keeps a trap's ring, which Gear would damp.
  option method=trap
  tran 100p 1.5u 1.45u 100p
  write ramp_{$code}_{$code}.raw
  option method=gear

  * A board's slow ramp injects nanoamps through the gates, so only a working
  * start-up device leaves a self-biased cell's zero-current state here.
  alterparam rise=20u
  reset
  tran 20n 21u 20u 20n
  write ramp_slow_{$code}_{$code}.raw
end
.endc
.end
