* open-loop ring at a held vctrl, with the loads and control cells it sees in bowra_top

vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
rpd pd 0 1k

* bias
xbias vdd 0 pd iref_pump iref_amp iref_ring bias

* vctrl from the bench's source (vctl, written with the run) through 100 ohm
rctl ctl vctrl 100

xring vdd 0 vctrl band3 band2 band1 band0 iref_ring pd bypass ring_out ring
xfbdiv vdd 0 ring_out n3 n2 n1 n0 div_rst fb fbdiv
xoutdiv vdd 0 ring_out div_rst out_en fb clk_out outdiv
xload clk_out 0 cap_cmim w=11.55u l=11.55u

* fb's loads: the PFD and pump held off, and the controller's synchroniser
rref_low ref 0 1k
xpfd_pump vdd 0 ref fb pfd_en 0 0 0 0 iref_pump iref_amp 0 pwin pfd_pump
xsync_fb sync_fb_q sync_fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1

cw_vctrl vctrl 0 15f
cw_ring_out ring_out 0 12f
cw_fb fb 0 10f

.options method=trap klu
