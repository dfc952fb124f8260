tafnotch stability over the code states
.include $ROOT/benches/harness.sp
vdd vdd 0 {vdd}

* ports; port 2 sits at OUT's own DC level so it never loads the follower
.param vport2_dc=0.5
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc {vport2_dc} ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find OUT's own level: secant steps on the port's DC value until the port
* carries no DC current. One step is not enough at ss_cold, where the
* follower's sink leaves saturation above OUT's level.
* Each op starts a new plot, so the values are carried in variables.
set v_a = 0.2
alterparam vport2_dc=$v_a
reset
op
let probe = i(vport2)
set i_a = "$&probe"
set v_b = 0.6
alterparam vport2_dc=$v_b
reset
op
let probe = i(vport2)
set i_b = "$&probe"
foreach pass 1 2 3 4 5 6
  let di = ($i_b) - ($i_a)
  if abs(di) > 1e-12
    let v_c = ($v_b) - ($i_b)*(($v_b) - ($v_a))/di
    set v_a = "$v_b"
    set i_a = "$i_b"
    set v_b = "$&v_c"
    alterparam vport2_dc=$v_b
    reset
    op
    let probe = i(vport2)
    set i_b = "$&probe"
  end
end
let port2_dc_ua = 1e6*i(vport2)
let supply_ma = -i(vdd)*1000
print v(out) port2_dc_ua supply_ma

* sweep each DAC with the other at both ends
foreach fixed 0 15
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code24=$code
    alterparam code52=$fixed
    reset
    sp lin 146 0.5e9 15e9
    wrdata stab_{$code}_{$fixed}.txt s_1_1 s_1_2 s_2_1 s_2_2
    alterparam code24=$fixed
    alterparam code52=$code
    reset
    sp lin 146 0.5e9 15e9
    wrdata stab_{$fixed}_{$code}.txt s_1_1 s_1_2 s_2_1 s_2_2
  end
end
.endc
.end
