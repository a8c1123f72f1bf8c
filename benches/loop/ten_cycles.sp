* bowra_top started in lock, with the control pins driven by the bench through the controller's output cells

vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})

* The reference sits low until the run has found fbdiv's first edge and moves it with alter.
vref ref_source 0 pulse(0 {vdd} 1u 100p 100p 4.9n 10n)
rref ref_source ref 100
rpd pd 0 1k

* The bench holds vctrl through 100 ohm until the supply and bias are up and then lifts the resistor
* (alter). With only .ic, the preset's switches conduct while vdd is near zero and drained 56 mV at tt,
* more from a higher start, so no start reached the target.
vpre pre 0 {vstart}
rpre pre vctrl 100

xtop vdd 0 ref pd band3 band2 band1 band0 code2 code1 code0 n3 n2 n1 n0
+ sel1 sel0 bypass pfd_en pump_en div_rst out_en clk_out fb pwin vctrl bowra_top

* the converter's clock input, and the controller's synchronisers on fb and pwin
xload clk_out 0 cap_cmim w=11.55u l=11.55u
xsync_fb sync_fb_q sync_fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xsync_pwin sync_pwin_q sync_pwin_qn ref pwin vdd vdd 0 sg13g2_dfrbp_1

.options method=trap klu
