* bowra_top: the analog core of BOWRA, placing the leaf cells
.subckt bowra_top vdd vss ref pd band3 band2 band1 band0 code2 code1 code0 n3 n2 n1 n0
+ sel1 sel0 bypass pfd_en pump_en div_rst out_en clk_out fb pwin vctrl

* bias
xbias vdd vss pd iref_pump iref_amp iref_ring bias

* phase detector and pump
xpfd_pump vdd vss ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp vctrl pwin pfd_pump

* filter and preset
xlpf vctrl vz vss lpf
xpreset vdd vss sel1 sel0 bypass vctrl vz preset

* oscillator
xring vdd vss vctrl band3 band2 band1 band0 iref_ring pd bypass ring_out ring

* dividers
xfbdiv vdd vss ring_out n3 n2 n1 n0 div_rst fb fbdiv
xoutdiv vdd vss ring_out div_rst out_en fb clk_out outdiv

* wire loads between cells, estimated from a 150 um by 120 um floorplan at about 0.1 fF/um
cw_vctrl vctrl vss 15f
cw_ring_out ring_out vss 12f
cw_fb fb vss 10f
cw_iref_pump iref_pump vss 8f
cw_iref_amp iref_amp vss 8f
cw_iref_ring iref_ring vss 8f
.ends
