* pfd_pump with its bias cell, output held by the bench

vvdd vdd 0 {vdd}
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xload_ring iref_ring iref_ring vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ref and fb through 100 ohm (sources vref and vfb, written with the run)
* A ref edge starts an up pulse that the next fb edge ends, and the reverse for dn.
rref ref_src ref 100
rfb fb_src fb 100

* pfd_en from the bench (source vpfd_en, written with the run), the rest through 1 kohm
rpfd_en pfd_en_drive pfd_en 1k
vcode2 code2_drive 0 {code2 * vdd}
rcode2 code2_drive code2 1k
vcode1 code1_drive 0 {code1 * vdd}
rcode1 code1_drive code1 1k
vcode0 code0_drive 0 {code0 * vdd}
rcode0 code0_drive code0 1k
vpump_en pump_en_drive 0 {vdd}
rpump_en pump_en_drive pump_en 1k

xpfd_pump vdd 0 ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp out pwin pfd_pump

* pwin goes to the controller's synchroniser, about one flip-flop input and its wire
cpwin pwin 0 5f

* out held at vout; i(vhold) is the current into vctrl
vhold out 0 {vout}
