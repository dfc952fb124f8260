* tafnotch gain path block bench
.include $ROOT/ip/gainstage.sp

* supplies, split so that each block's current can be read
Vgain vdd_gain 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vsupply_sp vdd_sp 0 {vdd}

* noiseless 50 ohm source; its 290 K noise is added in the NF below
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0

* gain path for ac, noise and the operating point
Xmatch rfin g 0 inmatch
Xgain g d vb1 vcas vdd_gain 0 gainstage
Xdrv d out vbsf vdd_drv 0 sfdrv
Cmix out 0 200f
Rmix out 0 2k

* reference current with finite output resistance
Iref vdd_bias iref 100u
Rref vdd_bias iref 100k
Xbias iref vb1 vcas ir24 ir52 vbsf vdd_bias 0 bias

* DAC reference devices as the mirror loads
XD24 ir24 ir24 0 0 sg13_lv_nmos w=2u l=1u ng=1
XD52 ir52 ir52 0 0 sg13_lv_nmos w=2u l=1u ng=1

* second copy for the S-parameter run, port at RFIN
Vport rfin_sp 0 dc 0 ac 1 portnum 1 z0 50
Xmatch_sp rfin_sp g_sp 0 inmatch
Xgain_sp g_sp d_sp vb1_sp vcas_sp vdd_sp 0 gainstage
Xdrv_sp d_sp out_sp vbsf_sp vdd_sp 0 sfdrv
Cmix_sp out_sp 0 200f
Rmix_sp out_sp 0 2k
Iref_sp vdd_sp iref_sp 100u
Rref_sp vdd_sp iref_sp 100k
Xbias_sp iref_sp vb1_sp vcas_sp ir24_sp ir52_sp vbsf_sp vdd_sp 0 bias
XD24_sp ir24_sp ir24_sp 0 0 sg13_lv_nmos w=2u l=1u ng=1
XD52_sp ir52_sp ir52_sp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* ngspice's sp needs a second port, so it drives a lone resistor and leaves the stage alone
Vport2 dummy 0 dc 0 ac 0 portnum 2 z0 50
Rdummy dummy 0 50

.control
set num_threads=1

* operating point
op
let i_gm_pair_ma = -i(vgain)*1e3
let i_sfdrv_ma = -i(vdrv)*1e3
let i_bias_ma = -i(vbias)*1e3
let i_total_ma = i_gm_pair_ma + i_sfdrv_ma + i_bias_ma
let v_d = v(d)
let v_out = v(out)
let v_vb1 = v(vb1)
let v_vcas = v(vcas)
let v_vbsf = v(vbsf)
let v_ir24 = v(ir24)
let v_ir52 = v(ir52)
let m1_margin_mv = (@n.xgain.xpair.xm1.nsg13_lv_nmos[vds] - @n.xgain.xpair.xm1.nsg13_lv_nmos[vdss])*1e3
let m2_margin_mv = (@n.xgain.xpair.xm2.nsg13_lv_nmos[vds] - @n.xgain.xpair.xm2.nsg13_lv_nmos[vdss])*1e3
let follower_margin_mv = (@n.xdrv.xmf.nsg13_lv_nmos[vds] - @n.xdrv.xmf.nsg13_lv_nmos[vdss])*1e3
let sink_margin_mv = (@n.xdrv.xms.nsg13_lv_nmos[vds] - @n.xdrv.xms.nsg13_lv_nmos[vdss])*1e3
print i_gm_pair_ma i_sfdrv_ma i_bias_ma i_total_ma
print v_d v_out v_vb1 v_vcas v_vbsf v_ir24 v_ir52
print m1_margin_mv m2_margin_mv follower_margin_mv sink_margin_mv

* gain and the match's dissipation
ac lin 1001 1e9 11e9
let gain_db = db(2*v(out))
let i_in = -i(vsrc)
let p_in = real(v(rfin)*conj(i_in))
let p_gate = real(v(g)*conj(i_in))
let loss_db = 10*log10(p_in/p_gate)
meas ac gain_3g1 find gain_db at=3.1e9
meas ac gain_4g find gain_db at=4.0e9
meas ac gain_4g8 find gain_db at=4.8e9
meas ac gain_2g44 find gain_db at=2.44e9
meas ac loss_4g find loss_db at=4.0e9
* a failed meas leaves its name undefined, and the lines below then stop the run
let gain_3g1_db = gain_3g1
let gain_4g_db = gain_4g
let gain_4g8_db = gain_4g8
let gain_2g44_rel_db = gain_2g44 - gain_4g
let match_loss_4g_db = loss_4g
print gain_3g1_db gain_4g_db gain_4g8_db gain_2g44_rel_db match_loss_4g_db
wrdata stage_ac.txt v(out)

* noise figure, source EMF referred
noise v(out) vsrc lin 1001 1e9 11e9
setplot noise1
wrdata stage_noise.txt inoise_spectrum
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))

* meas takes no noise plot, so read NF on the ac plot's identical grid
setplot ac1
let nf_db = noise1.nf_db
meas ac nf_4g find nf_db at=4.0e9
let nf_4g_db = nf_4g
print nf_4g_db

* input reflection
sp lin 1001 1e9 11e9
let s11_db = db(S_1_1)
meas sp s11_max max s11_db from=3.1e9 to=4.8e9
let s11_max_db = s11_max
print s11_max_db
wrdata stage_sp.txt S_1_1
.endc
.end
