* everything on vctrl in the closed loop: pump, ring input, preset, filter and wire

vvdd vdd 0 {vdd}

* static controls through 1 kohm
vlow low_drive 0 0
vhigh high_drive 0 {vdd}
ven en_drive 0 {en * vdd}
vcode code_drive 0 {code * vdd}
vsel1 sel1_drive 0 {sel1 * vdd}
vsel0 sel0_drive 0 {sel0 * vdd}
vbypass bypass_drive 0 {bypass * vdd}
rpd low_drive pd 1k
rref low_drive ref 1k
rfb low_drive fb 1k
rpfd_en low_drive pfd_en 1k
ren en_drive en 1k
rcode2 code_drive code2 1k
rcode1 code_drive code1 1k
rcode0 code_drive code0 1k
rband3 low_drive band3 1k
rband2 low_drive band2 1k
rband1 low_drive band1 1k
rband0 low_drive band0 1k
rsel1 sel1_drive sel1 1k
rsel0 sel0_drive sel0 1k
rbypass bypass_drive bypass 1k

xbias vdd 0 pd iref_pump iref_amp iref_ring bias
xpfd_pump vdd 0 ref fb pfd_en en code2 code1 code0 iref_pump iref_amp vctrl pwin pfd_pump
xring vdd 0 vctrl band3 band2 band1 band0 iref_ring pd bypass ring_out ring
xfilter vctrl vz 0 lpf
xpreset vdd 0 sel1 sel0 bypass vctrl vz preset

* routing between the cells, as estimated in bowra_top
cw_vctrl vctrl 0 15f
cw_ring_out ring_out 0 12f

* probe on vctrl, a short at dc and ac; the preset runs reopen it
vprobe vctrl probe_level dc 0 ac 0
vlevel probe_level 0 dc {vprobe_level}

* the filter alone, driven at either end
vfilter_a filter_a 0 dc 0.6 ac 0
vfilter_b filter_b 0 dc 0.5 ac 0
xfilter_alone filter_a filter_b 0 lpf
