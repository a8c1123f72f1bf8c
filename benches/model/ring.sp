* ring with its bias cell, loaded by the clock inputs of fbdiv and outdiv

vvdd vdd 0 {vdd}
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xload_pump iref_pump iref_pump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_amp iref_amp iref_amp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* static controls through 1 kohm
vband3 band3_drive 0 {band3 * vdd}
rband3 band3_drive band3 1k
vband2 band2_drive 0 {band2 * vdd}
rband2 band2_drive band2 1k
vband1 band1_drive 0 {band1 * vdd}
rband1 band1_drive band1 1k
vband0 band0_drive 0 {band0 * vdd}
rband0 band0_drive band0 1k

* pd and bypass from the bench's sources (vpd, vbypass, written with the run)
* With bypass low from the operating point the static lines start several mV off, because the
* stages' gate leakage flows through the filter resistors, and they drift for microseconds.
rpd pd_drive pd 1k
rbypass bypass_drive bypass 1k

* vctrl from the bench's source (vctl, written with the run) through 100 ohm
rctl ctl vctrl 100

xring vdd 0 vctrl band3 band2 band1 band0 iref_ring pd bypass ring_out ring

* The two dividers' own clock buffers stand in for the whole dividers, which would
* make the sixteen-band table several times slower. ring_loaded.sp has the real cells.
xfb_clk1 ring_out fb_clkb vdd 0 fbdiv_inv wn=1 wp=2
xfb_clk2 fb_clkb fb_clki vdd 0 fbdiv_inv wn=4.5 wp=9
cfb_clki fb_clki 0 55f
xout_clk1 ring_out out_clkb vdd 0 outdiv_inv wn=1 wp=2
xout_clk2 out_clkb out_clki vdd 0 outdiv_inv wn=2 wp=4
cout_clki out_clki 0 20f

* wire loads between cells, as estimated in bowra_top
cw_vctrl vctrl 0 15f
cw_ring_out ring_out 0 12f

* The ring starts from an unbalanced state.
.ic v(xring.n1)=0 v(xring.n2)={vdd}
