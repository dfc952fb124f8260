tafnotch supply ramp
.include $ROOT/benches/harness.sp
rsrc rfin 0 50

* The operating point takes the DC value and the transient the ramp, so both
* come from this one source.
vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})

.control
set num_threads=1
set filetype=ascii

foreach code 0 15
  alterparam code24=$code
  alterparam code52=$code
  reset
  op
  write ramp_op_{$code}_{$code}.raw
  let vtop = v(vdd)

  * A slow supply from 0 V, as a DC sweep that starts each point from the
  * last: a self-biased cell with a zero-current state stays in it here,
  * whatever a 20 ns ramp's gate currents do.
  dc vdd 0 $&vtop 0.01
  write ramp_dc_{$code}_{$code}.raw

  * Trapezoidal integration keeps a trap's ring, which Gear would damp.
  option method=trap
  tran 10p 200n 175n 10p
  write ramp_{$code}_{$code}.raw
  option method=gear
end
.endc
.end
