* closed loop body, included after the corner header, the cells, bowra_top, the standard cells and the run's .params

* supply ramps from zero so the bias start-up runs at every corner
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})

* reference, 100 MHz through 100 ohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} {t_ref} 100p 100p 4.9n 10n)
rref ref_source ref 100

* reset of the controller, released after the ramp, and the chip's power-down held low
vrst rst_source 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
rrst rst_source rst_n 1k
rpd pd 0 1k

* controller RTL through d_cosim, inputs sampled at half the supply
ain [ref rst_n fb pwin] [ref_d rst_n_d fb_d pwin_d] logic_in
.model logic_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
actrl [ref_d rst_n_d fb_d pwin_d]
+ [band3_d band2_d band1_d band0_d code2_d code1_d code0_d n3_d n2_d n1_d n0_d sel1_d sel0_d
+ bypass_d pfd_en_d pump_en_d div_rst_d out_en_d lock_d lock_lost_d] controller
.model controller d_cosim simulation="./ctrl_cosim.so" delay=50p
aout [band3_d band2_d band1_d band0_d code2_d code1_d code0_d n3_d n2_d n1_d n0_d sel1_d sel0_d
+ bypass_d pfd_en_d pump_en_d div_rst_d out_en_d lock_d lock_lost_d]
+ [band3_q band2_q band1_q band0_q code2_q code1_q code0_q n3_q n2_q n1_q n0_q sel1_q sel0_q
+ bypass_q pfd_en_q pump_en_q div_rst_q out_en_q lock lock_lost] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p

* The controller's output cells: kit buffers on the chip's supply drive the analog pins.
xdrv_band3 band3 band3_q vdd 0 sg13g2_buf_1
xdrv_band2 band2 band2_q vdd 0 sg13g2_buf_1
xdrv_band1 band1 band1_q vdd 0 sg13g2_buf_1
xdrv_band0 band0 band0_q vdd 0 sg13g2_buf_1
xdrv_code2 code2 code2_q vdd 0 sg13g2_buf_1
xdrv_code1 code1 code1_q vdd 0 sg13g2_buf_1
xdrv_code0 code0 code0_q vdd 0 sg13g2_buf_1
xdrv_n3 n3 n3_q vdd 0 sg13g2_buf_1
xdrv_n2 n2 n2_q vdd 0 sg13g2_buf_1
xdrv_n1 n1 n1_q vdd 0 sg13g2_buf_1
xdrv_n0 n0 n0_q vdd 0 sg13g2_buf_1
xdrv_sel1 sel1 sel1_q vdd 0 sg13g2_buf_1
xdrv_sel0 sel0 sel0_q vdd 0 sg13g2_buf_1
xdrv_bypass bypass bypass_q vdd 0 sg13g2_buf_1
xdrv_pfd_en pfd_en pfd_en_q vdd 0 sg13g2_buf_1
xdrv_pump_en pump_en pump_en_q vdd 0 sg13g2_buf_1
xdrv_div_rst div_rst div_rst_q vdd 0 sg13g2_buf_1
xdrv_out_en out_en out_en_q vdd 0 sg13g2_buf_1

xtop vdd 0 ref pd band3 band2 band1 band0 code2 code1 code0 n3 n2 n1 n0
+ sel1 sel0 bypass pfd_en pump_en div_rst out_en clk_out fb pwin vctrl bowra_top

* the converter's clock input, and the controller's synchronisers on fb and pwin
xload clk_out 0 cap_cmim w=11.55u l=11.55u
xsync_fb sync_fb_q sync_fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xsync_pwin sync_pwin_q sync_pwin_qn ref pwin vdd vdd 0 sg13g2_dfrbp_1

* wires from the controller's cells to bowra_top, about 100 um each
cw_band3 band3 0 10f
cw_band2 band2 0 10f
cw_band1 band1 0 10f
cw_band0 band0 0 10f
cw_code2 code2 0 10f
cw_code1 code1 0 10f
cw_code0 code0 0 10f
cw_n3 n3 0 10f
cw_n2 n2 0 10f
cw_n1 n1 0 10f
cw_n0 n0 0 10f
cw_sel1 sel1 0 10f
cw_sel0 sel0 0 10f
cw_bypass bypass 0 10f
cw_pfd_en pfd_en 0 10f
cw_pump_en pump_en 0 10f
cw_div_rst div_rst 0 10f
cw_out_en out_en 0 10f

* reltol 3e-4: with the default 1e-3 the loop's static offset moved by about -8 ps when clk_out
* started switching, from the changed time steps alone; at 3e-4 it moves by under 1 ps (decks of
* bowra_top started in lock at tt, design notes), and the whole loop takes 1.0 to 1.3 times the CPU
.options method=trap klu reltol=3e-4
