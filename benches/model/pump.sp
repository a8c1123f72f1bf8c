* pump with its bias cell, output held by the bench

vvdd vdd 0 {vdd}
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xload_ring iref_ring iref_ring vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* switch drives through 100 ohm, standing in for the PFD's output buffers
vup up_drive 0 pwl(0 0 {t_up} 0 {t_up + 100p} {vdd} {t_up + width} {vdd} {t_up + width + 100p} 0)
rup up_drive up 100
vupb upb_drive 0 pwl(0 {vdd} {t_up} {vdd} {t_up + 100p} 0 {t_up + width} 0 {t_up + width + 100p} {vdd})
rupb upb_drive upb 100
vdn dn_drive 0 pwl(0 0 {t_dn} 0 {t_dn + 100p} {vdd} {t_dn + width} {vdd} {t_dn + width + 100p} 0)
rdn dn_drive dn 100
vdnb dnb_drive 0 pwl(0 {vdd} {t_dn} {vdd} {t_dn + 100p} 0 {t_dn + width} 0 {t_dn + width + 100p} {vdd})
rdnb dnb_drive dnb 100

* static controls through 1 kohm
vcode2 code2_drive 0 {code2 * vdd}
rcode2 code2_drive code2 1k
vcode1 code1_drive 0 {code1 * vdd}
rcode1 code1_drive code1 1k
vcode0 code0_drive 0 {code0 * vdd}
rcode0 code0_drive code0 1k
ven en_drive 0 {vdd}
ren en_drive en 1k

xpump vdd 0 up upb dn dnb en code2 code1 code0 iref_pump iref_amp out pump

* out held at vout; i(vhold) is the current into vctrl
vhold out 0 {vout}
