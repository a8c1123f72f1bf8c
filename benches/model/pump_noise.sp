* pfd_pump with both sources on, for its output current noise

vvdd vdd 0 {vdd}
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xload_ring iref_ring iref_ring vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* static controls through 1 kohm, the PFD held reset
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
rref low_drive ref 1k
rfb low_drive fb 1k
rpfd_en low_drive pfd_en 1k
rpump_en high_drive pump_en 1k
vcode2 code2_drive 0 {code2 * vdd}
rcode2 code2_drive code2 1k
vcode1 code1_drive 0 {code1 * vdd}
rcode1 code1_drive code1 1k
vcode0 code0_drive 0 {code0 * vdd}
rcode0 code0_drive code0 1k

xpfd_pump vdd 0 ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp out pwin pfd_pump
cpwin pwin 0 5f

* both switches to out, forced over the PFD's outputs
* 1 ohm, because the PFD's 3/6 um output stages pull against it with milliamps and the switch gates
* must sit within a few mV of the rails.
rup high_drive {{xpfd_pump:up}} 1
rupb low_drive {{xpfd_pump:upb}} 1
rdn high_drive {{xpfd_pump:dn}} 1
rdnb low_drive {{xpfd_pump:dnb}} 1

* out held through a noiseless 1 ohm, so v(out, hold) reads the output current in A
vhold hold 0 dc {vout} ac 1
rhold out hold 1 noisy=0

* With both sources on no current reaches the dump node, so in a static run the op-amp would
* rail. The dump node is held at the level it takes with both off (written with the run), which
* leaves the trim where the idle periods of lock put it.
vdump dump_hold 0 dc {v_dump}
rdump {{xpfd_pump:xpump.x}} dump_hold 1 noisy=0
