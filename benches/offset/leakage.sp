* off-state currents onto vctrl at the lock point, each block on its own probe

vvdd vdd 0 {vdd}
vlow low_drive 0 0
vhigh high_drive 0 {vdd}
vcode2 code2_drive 0 {bit2*vdd}
vcode1 code1_drive 0 {bit1*vdd}
vcode0 code0_drive 0 {bit0*vdd}
vband3 band3_drive 0 {band3*vdd}
vband2 band2_drive 0 {band2*vdd}
vband1 band1_drive 0 {band1*vdd}
vband0 band0_drive 0 {band0*vdd}
rpd low_drive pd 1k
rref low_drive ref 1k
rfb low_drive fb 1k
rpfd_en high_drive pfd_en 1k
rpump_en high_drive pump_en 1k
rsel1 low_drive sel1 1k
rsel0 low_drive sel0 1k
rbypass low_drive bypass 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k
rband3 band3_drive band3 1k
rband2 band2_drive band2 1k
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k

xbias vdd 0 pd iref_pump iref_amp iref_ring bias

* PFD and pump enabled with no edges, so up and dn are off as between pulses in lock
xpfd_pump vdd 0 ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp vctrl_pump pwin pfd_pump
vprobe_pump vctrl_pump 0 {vhold}

* ring running from the loop's band, bypass low
xring vdd 0 vctrl_ring band3 band2 band1 band0 iref_ring pd bypass ring_out ring
cw_ring_out ring_out 0 12f
vprobe_ring vctrl_ring 0 {vhold}

* preset off, vz at vctrl as it is at dc through R
xpreset vdd 0 sel1 sel0 bypass vctrl_preset vz_preset preset
vprobe_preset vctrl_preset 0 {vhold}
vprobe_preset_vz vz_preset 0 {vhold}

* known answer for the probe sign, (vdd - vhold) / 1 Mohm into the node
rknown vdd known 1e6
vprobe_known known 0 {vhold}

* the filter alone, driven at either end, for the charge that a drift asks of the pump
vfilter_a filter_a 0 dc {vhold} ac 0
vfilter_b filter_b 0 dc {vhold} ac 0
xfilter_alone filter_a filter_b 0 lpf
