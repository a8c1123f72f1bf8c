* settling run body, included after the corner header, the cells, the standard cells, the run's .params and the ring's d_osc model

* supply ramps from zero so the bias start-up runs at every corner
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})

* reference, 100 MHz through 100 ohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} {t_ref} 100p 100p 4.9n 10n)
rref ref_source ref 100

* reset of the controller, released after the ramp, and the chip's power-down held low
vrst rst_source 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
rrst rst_source rst_n 1k
rpd pd 0 1k

* controller RTL and fbdiv's behavioural counter through d_cosim, inputs sampled at half the supply
ain [ref rst_n fb pwin div_rst n3 n2 n1 n0] [ref_d rst_n_d fb_d pwin_d div_rst_d n3_in n2_in n1_in n0_in] logic_in
.model logic_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
alogic [ref_d rst_n_d fb_d pwin_d ring_d div_rst_d n3_in n2_in n1_in n0_in]
+ [band3_d band2_d band1_d band0_d code2_d code1_d code0_d n3_d n2_d n1_d n0_d sel1_d sel0_d
+ bypass_d pfd_en_d pump_en_d div_rst_ctrl out_en_d lock_d lock_lost_d count_d rstc_d window_d] logic
.model logic d_cosim simulation="./settling_cosim.so" delay=50p
aout [band3_d band2_d band1_d band0_d code2_d code1_d code0_d n3_d n2_d n1_d n0_d sel1_d sel0_d
+ bypass_d pfd_en_d pump_en_d div_rst_ctrl out_en_d lock_d lock_lost_d]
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

* analog blocks on transistors, placed as in bowra_top
xbias vdd 0 pd iref_pump iref_amp iref_ring bias
xpfd_pump vdd 0 ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp vctrl pwin pfd_pump
xlpf vctrl vz 0 lpf
xpreset vdd 0 sel1 sel0 bypass vctrl vz preset

* the ring's V-to-I and bias input on transistors, its load on vctrl and iref_ring
xring_input vdd 0 vctrl iref_ring pd bypass ring_input

* behavioural ring
* The lag is buffered so that it draws nothing from vctrl, where the ring's input devices stand.
elag lag_in 0 vctrl 0 1
rlag lag_in vctrl_lagged 1k
clag vctrl_lagged 0 {ring_lag / 1k}
aring vctrl_lagged ring_d ring_model

* ring clock into fbdiv's clock path, held low outside the counter's window
* The gate's 1 ps is taken off d_osc's own delay, so ring_out keeps the ungated edge times.
aclock_gate [ring_d window_d] ring_gated clock_gate
.model clock_gate d_and rise_delay=1p fall_delay=1p
aring_out [ring_gated] [ring_out] ring_bridge
.model ring_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={ring_edge} t_fall={ring_edge}

* fbdiv's counter and rst synchroniser, behavioural, in the logic model above
adiv_out [count_d rstc_d] [count rstc] div_out
.model div_out dac_bridge out_low=0 out_high={vdd} t_rise={logic_edge} t_fall={logic_edge}

* fbdiv's clock buffer, retiming flip-flop and output stage on transistors
* The two MOS on clki carry the clock gates of the nine flip-flops that the counter replaces
* (9 x 2.2 um PMOS, 9 x 2.7 um NMOS).
xclk1 ring_out clkb vdd 0 fbdiv_inv wn=1 wp=2
xclk2 clkb clki vdd 0 fbdiv_inv wn=4.5 wp=9
xclk_load_p vdd clki vdd vdd sg13_lv_pmos w=19.8u l=0.13u ng=9 as=3.19p ad=3.19p ps=26.4u pd=26.4u
xclk_load_n 0 clki 0 0 sg13_lv_nmos w=24.3u l=0.13u ng=9 as=3.92p ad=3.92p ps=32.1u pd=32.1u
cw_clki clki 0 8f
xfb_out count clki rstc fb vdd 0 fbdiv_out
cw_fb_div fb 0 4f

* outdiv's sync input (its flip-flop's data gates and the load gate), with outdiv left out
xsync_load_p vdd fb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u
xsync_load_n 0 fb 0 0 sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.319p ad=0.319p ps=2.78u pd=2.78u

* the controller's synchronisers on fb and pwin
xsync_fb sync_fb_q sync_fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xsync_pwin sync_pwin_q sync_pwin_qn ref pwin vdd vdd 0 sg13g2_dfrbp_1

* wire loads between cells, as estimated in bowra_top
cw_vctrl vctrl 0 15f
cw_ring_out ring_out 0 12f
cw_fb fb 0 10f
cw_iref_pump iref_pump 0 8f
cw_iref_amp iref_amp 0 8f
cw_iref_ring iref_ring 0 8f

* wires from the controller's cells, about 100 um each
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

.options method=trap klu
