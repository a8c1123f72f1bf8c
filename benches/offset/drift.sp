* ring frequency after bypass falls, at the lock point with vctrl held

vvdd vdd 0 {vdd}
xbias vdd 0 pd iref_pump iref_amp iref_ring bias
xload_pump iref_pump iref_pump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_amp iref_amp iref_amp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* vctrl held at the lock point, then 10 mV up for the gain
vctl ctl 0 pwl(0 {vhold} {tstep} {vhold} {tstep+1n} {vhold+0.01})
rctl ctl vctrl 100

vlow low_drive 0 0
vhigh high_drive 0 {vdd}
vband3 band3_drive 0 {band3*vdd}
vband2 band2_drive 0 {band2*vdd}
vband1 band1_drive 0 {band1*vdd}
vband0 band0_drive 0 {band0*vdd}
rband3 band3_drive band3 1k
rband2 band2_drive band2 1k
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k
vpd pd_drive 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd pd_drive pd 1k
vbypass bypass_drive 0 pwl(0 {vdd} {tbypass} {vdd} {tbypass+0.1n} 0)
rbypass bypass_drive bypass 1k

xring vdd 0 vctrl band3 band2 band1 band0 iref_ring pd bypass ring_out ring

* the dividers' clock buffers on the tap
xfb_clk1 ring_out fb_clkb vdd 0 fbdiv_inv wn=1 wp=2
xfb_clk2 fb_clkb fb_clki vdd 0 fbdiv_inv wn=4.5 wp=9
cw_fb_clki fb_clki 0 52f
xout_clk1 ring_out out_clkb vdd 0 outdiv_inv wn=1 wp=2
xout_clk2 out_clkb out_clki vdd 0 outdiv_inv wn=2 wp=4
cw_out_clki out_clki 0 18f
cw_ring_out ring_out 0 12f

.ic v(xring.n1)=0 v(xring.n2)={vdd}
