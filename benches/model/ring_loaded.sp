* ring with its bias cell, driving fbdiv, outdiv and pfd_pump's fb input as in bowra_top

* The supply ramps from zero. With vdd applied at once the operating point of the ring, the
* dividers and the PFD held reset was found only by ngspice's transient operating point, which
* at fast could run for most of an hour.
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
xbias vdd 0 0 iref_pump iref_amp iref_ring bias

* static controls through 1 kohm
vband3 band3_drive 0 {band3 * vdd}
rband3 band3_drive band3 1k
vband2 band2_drive 0 {band2 * vdd}
rband2 band2_drive band2 1k
vband1 band1_drive 0 {band1 * vdd}
rband1 band1_drive band1 1k
vband0 band0_drive 0 {band0 * vdd}
rband0 band0_drive band0 1k
vlow low_drive 0 0
rpd low_drive pd 1k

* bypass high while the static lines settle, then low as in lock
vbypass bypass_drive 0 pwl(0 {vdd} {t_bypass} {vdd} {t_bypass + 100p} 0)
rbypass bypass_drive bypass 1k
rrst low_drive div_rst 1k
ren low_drive out_en 1k
vn3 n3_drive 0 {n3 * vdd}
rn3 n3_drive n3 1k
vn2 n2_drive 0 {n2 * vdd}
rn2 n2_drive n2 1k
vn1 n1_drive 0 {n1 * vdd}
rn1 n1_drive n1 1k
vn0 n0_drive 0 {n0 * vdd}
rn0 n0_drive n0 1k

* vctrl from the bench's source (vctl, written with the run) through 100 ohm
rctl ctl vctrl 100

xring vdd 0 vctrl band3 band2 band1 band0 iref_ring pd bypass ring_out ring
xfbdiv vdd 0 ring_out n3 n2 n1 n0 div_rst fb fbdiv
xoutdiv vdd 0 ring_out div_rst out_en fb clk_out outdiv
cload clk_out 0 200f
* PFD held reset and the pump off, its output on vctrl as in bowra_top
xpfd_pump vdd 0 0 fb 0 0 0 0 0 iref_pump iref_amp vctrl pwin pfd_pump

* wire loads between cells, as estimated in bowra_top
cw_vctrl vctrl 0 15f
cw_ring_out ring_out 0 12f
cw_fb fb 0 10f

