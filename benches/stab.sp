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

* find OUT's own level by a secant step between two port levels
alterparam vport2_dc=0.4
reset
op
set v_low = "$&v(out)"
alterparam vport2_dc=0.6
reset
op
set v_high = "$&v(out)"
let slope = ($v_high - $v_low)/0.2
let v_own = ($v_low - slope*0.4)/(1 - slope)
set v_own = "$&v_own"
alterparam vport2_dc=$v_own
reset
op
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
