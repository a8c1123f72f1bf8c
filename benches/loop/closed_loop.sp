* closed loop body, included after the corner header, the cells, bowra_top and run.param

* supply ramps from zero so the bias start-up runs at every corner
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})

* reference, 100 MHz through 100 ohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} {t_ref} 100p 100p 4.9n 10n)
rref ref_source ref 100

* static codes, following the supply ramp through 1 kohm
vband2 band2_source 0 pwl(0 0 {t_ramp} {band2*vdd})
vband1 band1_source 0 pwl(0 0 {t_ramp} {band1*vdd})
vband0 band0_source 0 pwl(0 0 {t_ramp} {band0*vdd})
vcode2 code2_source 0 pwl(0 0 {t_ramp} {code2*vdd})
vcode1 code1_source 0 pwl(0 0 {t_ramp} {code1*vdd})
vcode0 code0_source 0 pwl(0 0 {t_ramp} {code0*vdd})
vn3 n3_source 0 pwl(0 0 {t_ramp} {n3*vdd})
vn2 n2_source 0 pwl(0 0 {t_ramp} {n2*vdd})
vn1 n1_source 0 pwl(0 0 {t_ramp} {n1*vdd})
vn0 n0_source 0 pwl(0 0 {t_ramp} {n0*vdd})
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
rn3 n3_source n3 1k
rn2 n2_source n2 1k
rn1 n1_source n1 1k
rn0 n0_source n0 1k
rpd pd 0 1k

* controller outputs: preset at mid with bypass until t_close, PFD and pump enabled by .control
vsel0 sel0_source 0 pwl(0 0 {t_ramp} {vdd} {t_close} {vdd} {t_close+100p} 0)
vsel1 sel1_source 0 dc 0
vbypass bypass_source 0 pwl(0 0 {t_ramp} {vdd} {t_close} {vdd} {t_close+100p} 0)
vdivrst div_rst_source 0 pwl(0 0 {t_ramp} {vdd} {t_close} {vdd} {t_close+100p} 0)
venable enable_source 0 pulse(0 {vdd} 1 100p 100p 1 2)
vouten out_en_source 0 pulse(0 {vdd} 1 100p 100p 1 2)
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k
rbypass bypass_source bypass 1k
rdivrst div_rst_source div_rst 1k
rpfden enable_source pfd_en 1k
rpumpen enable_source pump_en 1k
routen out_en_source out_en 1k

xtop vdd 0 ref pd band2 band1 band0 code2 code1 code0 n3 n2 n1 n0
+ sel1 sel0 bypass pfd_en pump_en div_rst out_en clk_out fb pwin vctrl bowra_top

* the converter's clock input, and the controller's synchroniser on fb and pwin
xload clk_out 0 cap_cmim w=11.55u l=11.55u
xsync_fb sync_fb_q sync_fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xsync_pwin sync_pwin_q sync_pwin_qn ref pwin vdd vdd 0 sg13g2_dfrbp_1

.options method=trap klu
