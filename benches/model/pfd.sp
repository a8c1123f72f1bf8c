* pfd_pump with its bias cell, ref and fb from the bench

vvdd vdd 0 {vdd}
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xload_ring iref_ring iref_ring vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ref and fb through 100 ohm (sources vref and vfb, written with the run)
rref ref_src ref 100
rfb fb_src fb 100

* static controls through 1 kohm
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
ren high_drive en 1k
rcode2 low_drive code2 1k
rcode1 high_drive code1 1k
rcode0 high_drive code0 1k

xpfd_pump vdd 0 ref fb en en code2 code1 code0 iref_pump iref_amp out pwin pfd_pump

* the loop filter's C2 and C1 on out, R between them
vout_level out_level 0 {vout}
rout_level out_level out 100k
xlpf out vz 0 lpf
.ic v(out)={vout} v(vz)={vout}

* pwin goes to the controller's synchroniser, about one flip-flop input and its wire
cpwin pwin 0 5f

* fb's wire in bowra_top
cw_fb fb 0 10f
