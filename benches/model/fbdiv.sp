* fbdiv clocked through a copy of the ring's output stage, loaded as in bowra_top

vvdd vdd 0 {vdd}

* clock (source vclk, written with the run) through 100 ohm and the ring's tap buffer
rclk clk_src clk_in 100
xbuf1 clk_in clk_mid vdd 0 ring_inv
xbuf2p clk clk_mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xbuf2n clk clk_mid 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
cw_clk clk 0 12f

* reset and ratio from the bench (vrst and vn3 to vn0, written with the run)
rrst rst_src rst 100
rn3 n3_drive n3 1k
rn2 n2_drive n2 1k
rn1 n1_drive n1 1k
rn0 n0_drive n0 1k

xfbdiv vdd 0 clk n3 n2 n1 n0 rst fb fbdiv

* fb loads: the PFD's input buffer and the output divider's sync flip-flop
xpfd_in fb fb_ck fb_ckm vdd 0 pfd_clkbuf
xout_sync fb clk_out_i rst sync_b sync_q vdd 0 outdiv_tspc
xout_clk clk clk_out_b vdd 0 outdiv_inv wn=1 wp=2
xout_clk2 clk_out_b clk_out_i vdd 0 outdiv_inv wn=2 wp=4
cw_fb fb 0 10f
