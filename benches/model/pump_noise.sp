* pump with both sources on, for its output current noise

vvdd vdd 0 {vdd}
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xload_ring iref_ring iref_ring vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* both switches to out, through 1 kohm as static levels
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
rup high_drive up 1k
rupb low_drive upb 1k
rdn high_drive dn 1k
rdnb low_drive dnb 1k
ren high_drive en 1k
vcode2 code2_drive 0 {code2 * vdd}
rcode2 code2_drive code2 1k
vcode1 code1_drive 0 {code1 * vdd}
rcode1 code1_drive code1 1k
vcode0 code0_drive 0 {code0 * vdd}
rcode0 code0_drive code0 1k

xpump vdd 0 up upb dn dnb en code2 code1 code0 iref_pump iref_amp out pump

* out held through a noiseless 1 ohm, so v(out, hold) reads the output current in A
vhold hold 0 dc {vout} ac 1
rhold out hold 1 noisy=0

* With both sources on no current reaches the dump node, so in a static run the op-amp would
* rail. The dump node is held at the level it takes with both off (written with the run), which
* leaves the trim where the idle periods of lock put it.
vdump dump_hold 0 dc {v_dump}
rdump xpump.x dump_hold 1 noisy=0
