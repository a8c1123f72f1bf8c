* static offset at the lock point, pfd_cp's drive (copy a) beside the loop's (copy b)

vvdd vdd 0 {vdd}

* static controls
ven en_source 0 pwl(0 0 0.1n 0 0.2n {vdd})
ren en_source en 1k
voff off_source 0 0
roff off_source pfd_off 1k
vcode2 code2_source 0 {bit2*vdd}
rcode2 code2_source code2 1k
vcode1 code1_source 0 {bit1*vdd}
rcode1 code1_source code1 1k
vcode0 code0_source 0 {bit0*vdd}
rcode0 code0_source code0 1k
vhold hold 0 {vhold}

* copy a: ref and fb through 100 ohm with 100 ps edges, as pfd_cp drives them
rref_a ref_a_source ref_a 100
rfb_a fb_a_source fb_a 100
xbias_a vdd 0 0 iref_pump_a iref_amp_a iref_ring_a bias
xring_load_a iref_ring_a iref_ring_a vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpfd_pump_a vdd 0 ref_a fb_a en en code2 code1 code0 iref_pump_a iref_amp_a pump_out_a pwin_a pfd_pump
vsense_a pump_out_a out_a 0
rhold_a hold out_a 50
xlpf_a out_a vz_a 0 lpf
fcharge_a 0 charge_a vsense_a 1
ccharge_a charge_a 0 1p
rcharge_a charge_a 0 1e12

* copy b: ref through 100 ohm with the controller's pwin synchroniser clocked by it
rref_b ref_b_source ref_b 100
xsync_ref_p sync_ref_clkneg ref_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsync_ref_n sync_ref_clkneg ref_b 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
cw_sync_ref_clkneg sync_ref_clkneg 0 3f

* copy b: ring clock at 1 GHz, or held high between bursts of three low halves around each fb pulse
vclk_high clk_high 0 {vdd}
vclk_1 clk_1 clk_high pulse(0 {-vdd} {t0+0.45n} 100p 100p 0.4n {clock_period})
vclk_2 clk_2 clk_1 pulse(0 {-vdd*burst} {t0+1.45n} 100p 100p 0.4n 10n)
vclk_3 clk_source clk_2 pulse(0 {-vdd*burst} {t0+2.45n} 100p 100p 0.4n 10n)
rclk clk_source clk_in 100
xring_buf1p clk_mid clk_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xring_buf1n clk_mid clk_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xring_buf2p div_clk clk_mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xring_buf2n div_clk clk_mid 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
cw_ring_out div_clk 0 17f

* copy b: fbdiv's clock buffer, its output stage and the terminal count into it
xclk1 div_clk clkb vdd 0 fbdiv_inv wn=1 wp=2
xclk2 clkb clki vdd 0 fbdiv_inv wn=4.5 wp=9
cw_clki clki 0 8f
cw_clki_flops clki 0 44f
rcount count_source count 1k
vrst rst_source 0 pwl(0 {vdd} 0.25n {vdd} 0.35n 0)
rrst rst_source div_rst 1k
xfbdiv_out count clki div_rst fb_b vdd 0 fbdiv_out

* copy b: fb's loads, outdiv's sync input, the controller's fb synchroniser and the route
cw_fb_cell fb_b 0 4f
cw_fb_top fb_b 0 10f
xosync fb_b 0 vdd osync_qb osync_q vdd 0 outdiv_tspc
xoload fb_b osync_q oload_n vdd 0 outdiv_nand2
xsync_fb_p sync_fb_clkneg fb_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsync_fb_n sync_fb_clkneg fb_b 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
cw_sync_fb_clkneg sync_fb_clkneg 0 3f

* copy b: phase detector, pump and charge meter as in copy a
xbias_b vdd 0 0 iref_pump_b iref_amp_b iref_ring_b bias
xring_load_b iref_ring_b iref_ring_b vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpfd_pump_b vdd 0 ref_b fb_b en en code2 code1 code0 iref_pump_b iref_amp_b pump_out_b pwin_b pfd_pump
vsense_b pump_out_b out_b 0
rhold_b hold out_b 50
xlpf_b out_b vz_b 0 lpf
fcharge_b 0 charge_b vsense_b 1
ccharge_b charge_b 0 1p
rcharge_b charge_b 0 1e12

* pump current at the lock point, both switches on and then up alone, as in pfd_cp
xbias_s vdd 0 0 iref_pump_s iref_amp_s iref_ring_s bias
xring_load_s iref_ring_s iref_ring_s vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* The merged cell can't hold both switches on, so its switch nets are forced over the PFD's output
* stages, held in reset, through 1 ohm, which keeps the switch gates within a few mV of the rails.
vup_s up_s_source 0 pwl(0 0 {tpair+1n} 0 {tpair+1.1n} {vdd})
rup_s up_s_source xpfd_pump_s.up 1
vupb_s upb_s_source 0 pwl(0 {vdd} {tpair+1n} {vdd} {tpair+1.1n} 0)
rupb_s upb_s_source xpfd_pump_s.upb 1
vdn_s dn_s_source 0 pwl(0 0 {tpair+1n} 0 {tpair+1.1n} {vdd} {tpair+5.5n} {vdd} {tpair+5.6n} 0)
rdn_s dn_s_source xpfd_pump_s.dn 1
vdnb_s dnb_s_source 0 pwl(0 {vdd} {tpair+1n} {vdd} {tpair+1.1n} 0 {tpair+5.5n} 0 {tpair+5.6n} {vdd})
rdnb_s dnb_s_source xpfd_pump_s.dnb 1
xpfd_pump_s vdd 0 pfd_off pfd_off pfd_off en code2 code1 code0 iref_pump_s iref_amp_s pump_out_s pwin_s pfd_pump
vsense_s pump_out_s out_s 0
rhold_s hold out_s 50
xlpf_s out_s vz_s 0 lpf

.ic v(charge_a)=0 v(charge_b)=0
