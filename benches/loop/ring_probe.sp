* ring probe body: bias and ring alone, vctrl from the preset taps, band and vctrl set by .control

vvdd vdd 0 {vdd}
vband2 band2_source 0 dc 0
vband1 band1_source 0 dc 0
vband0 band0_source 0 dc 0
vvctrl vctrl_source 0 dc 0.575
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
rvctrl vctrl_source vctrl 1k
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xpump_load iref_pump iref_pump vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xamp_load iref_amp iref_amp vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xring vdd 0 vctrl band2 band1 band0 iref_ring 0 ring_out ring
xfb_load vdd 0 ring_out vdd 0 vdd 0 0 fb_probe fbdiv
xout_load vdd 0 ring_out 0 0 fb_probe clk_probe outdiv
* The bias starts from its operating point, and the ring from a forced stage state.
.ic v(xring.n1)=0 v(xring.n2)={vdd}
.options method=trap
