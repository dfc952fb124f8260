* tafnotch series trap, 5.25 GHz
.subckt trap52 d c0 c1 c2 c3 iref vdd vss
xc d a cap_cmim w=3.65u l=3.65u    $ with the drawn ai52 and tdac, 5.25 GHz lies near code 6 at tt on the peaked node D
xai a it vdd vss ai52
xdac it iref c0 c1 c2 c3 vdd vss tdac

* supply-tracking share of the DAC current
* The loop current, and with it f0, rises with supply more than the DAC's range
* covers. xpi takes a share of the DAC current past ai52's mirror diode; its vsg
* is vdd less the reference diode's vgs, so the share grows with supply and the
* diode's current moves less between 1.08 and 1.32 V.
xpi it iref vdd vdd sg13_lv_pmos w=0.7u l=2u       $ gate on the DAC's reference diode; sized for 1.08 V, -40 C at tt

* level wire load
xwa a vss cparasitic c=5f
xwt it vss cparasitic c=2f
.ends trap52
