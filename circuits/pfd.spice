* pfd: tristate phase-frequency detector with phase window flag
.subckt pfd vdd vss ref fb en up upb dn dnb pwin

* input buffers, identical for ref and fb
xref_buf ref ref_ck ref_ckm vdd vss pfd_clkbuf
xfb_buf fb fb_ck fb_ckm vdd vss pfd_clkbuf

* up and dn flip-flops
xup_ff ref_ck ref_ckm rst rstb up_q vdd vss pfd_flop
xdn_ff fb_ck fb_ckm rst rstb dn_q vdd vss pfd_flop

* reset path, en low holds both flip-flops reset
* The reset delay is the gate delay of this loop alone (about 240 ps at tt), so no delay line is added.
* xboth is small because it loads q. rst drives four NOR inputs, two of them 2.5 um, hence the 6 um NAND.
xboth up_q dn_q both_n vdd vss pfd_nand2 w=2u
xrst both_n en rst vdd vss pfd_nand2 w=6u
xrstb rst rstb vdd vss pfd_inv wn=1u wp=2u

* complementary outputs to the pump switches
* A pulse that ends before q and the buffer behind it have settled comes out short, so the lagging
* output lost up to 40 ps against the leading one and the gain near lock was 1.4. The 3/6 um inverter
* keeps the buffer's load off q. The buffer then runs on q inverted, so its out and outb ports swap.
xup_inv up_q up_qn vdd vss pfd_inv wn=3u wp=6u
xdn_inv dn_q dn_qn vdd vss pfd_inv wn=3u wp=6u
xup_out up_qn upb up vdd vss pfd_outbuf
xdn_out dn_qn dnb dn vdd vss pfd_outbuf

* phase window
* Each sampler takes its own output one window after its own input edge, and pwin is high when both
* were already low. The window delay is an RC, so it spreads less over the corners than gates would.
xref_win ref_ckm ref_win vdd vss pfd_window
xfb_win fb_ckm fb_win vdd vss pfd_window
xup_smp up_q ref_win up_late vdd vss pfd_dff
xdn_smp dn_q fb_win dn_late vdd vss pfd_dff
xpwin up_late dn_late pwin vdd vss pfd_nor2

* wire loads
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_rst rst vss 2f
.ends pfd

.subckt pfd_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss w=1u
xna y a mid vss sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.29u} ad={w*0.15u} ps={2*(w+0.29u)} pd={2*w+0.3u}
xnb mid b vss vss sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.15u} ad={w*0.29u} ps={2*w+0.3u} pd={2*(w+0.29u)}
xpa y a vdd vdd sg13_lv_pmos w={w} l=0.13u ng=1 as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)}
xpb y b vdd vdd sg13_lv_pmos w={w} l=0.13u ng=1 as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)}
.ends pfd_nand2

.subckt pfd_nor2 a b y vdd vss w=0.5u
xna y a vss vss sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)}
xnb y b vss vss sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)}
xpa mid a vdd vdd sg13_lv_pmos w={4*w} l=0.13u ng=1 as={w*1.16u} ad={w*0.6u} ps={2*(4*w+0.29u)} pd={8*w+0.3u}
xpb y b mid vdd sg13_lv_pmos w={4*w} l=0.13u ng=1 as={w*0.6u} ad={w*1.16u} ps={8*w+0.3u} pd={2*(4*w+0.29u)}
.ends pfd_nor2

* ck drives the slave, and ckm, one stage later, opens the master only after the slave has closed.
* 1/2 um stages, a fanout of about four into the flip-flop and the window line.
.subckt pfd_clkbuf in ck ckm vdd vss
xi1 in inb vdd vss pfd_inv wn=1u wp=2u
xi2 inb ck vdd vss pfd_inv wn=1u wp=2u
xi3 ck ckm vdd vss pfd_inv wn=0.5u wp=1u
cw_ck ck vss 1f
.ends pfd_clkbuf

* resettable flip-flop with D tied high, static master and slave
* Both latches take rb as well as r, so a short self-timed reset pulse always clears them. Minimum
* length throughout, PMOS as wide as the series NMOS. The output NOR is 2.5 um, so q is fully high
* before a reset that follows soon after its own clock edge.
.subckt pfd_flop ck ckm r rb q vdd vss
* master, mb = not(rb and (m or ckm)), m = nor(r, mb)
xm1n1 mb rb m1a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.15p ps=2.58u pd=1.3u
xm1n2 m1a m vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.15p ad=0.29p ps=1.3u pd=2.58u
xm1n3 m1a ckm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.15p ad=0.29p ps=1.3u pd=2.58u
xm1p1 mb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm1p2 m1b m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.15p ps=2.58u pd=1.3u
xm1p3 mb ckm m1b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.15p ad=0.29p ps=1.3u pd=2.58u
xm2 r mb m vdd vss pfd_nor2
* slave, qb = not(rb and (q or (ck and m))), q = nor(r, qb)
xs1n1 qb rb s1a vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.44p ad=0.23p ps=3.58u pd=1.8u
xs1n2 s1a q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.15p ad=0.29p ps=1.3u pd=2.58u
xs1n3 s1a ck s1c vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.23p ad=0.23p ps=1.8u pd=1.8u
xs1n4 s1c m vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.23p ad=0.44p ps=1.8u pd=3.58u
xs1p1 qb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xs1p2 s1b q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.15p ps=2.58u pd=1.3u
xs1p3 qb ck s1b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.15p ad=0.29p ps=1.3u pd=2.58u
xs1p4 qb m s1b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.15p ad=0.29p ps=1.3u pd=2.58u
xs2 r qb q vdd vss pfd_nor2 w=2.5u
.ends pfd_flop

* q to up and upb
* The pass gate stands in for one inverter, and the weak cross-coupled pair pulls the two edges
* together (about 10 ps apart). The 3/6 um last stages each drive one switch-driver gate in the pump.
.subckt pfd_outbuf q out outb vdd vss
xi1 q qi vdd vss pfd_inv wn=1.5u wp=3u
xi2 qi out vdd vss pfd_inv wn=3u wp=6u
xtn q vdd qp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtp q vss qp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xi3 qp outb vdd vss pfd_inv wn=3u wp=6u
xk1 out outb vdd vss pfd_inv wn=0.3u wp=0.6u
xk2 outb out vdd vss pfd_inv wn=0.3u wp=0.6u
.ends pfd_outbuf

* window delay
* 29 um of 0.5 um rppd (about 15 kohm) into 54 fF sets a window near 0.6 ns at tt.
.subckt pfd_window in out vdd vss
xi1 in w1 vdd vss pfd_inv wn=0.5u wp=1u
xr w1 w2 vss rppd w=0.5u l=29u b=0
xc w2 vss cap_cmim w=6u l=6u
xi2 w2 w3 vdd vss pfd_inv wn=0.5u wp=1u
xi3 w3 out vdd vss pfd_inv wn=0.5u wp=1u
.ends pfd_window

* static master-slave sampler, rising edge
* Minimum sizes, it runs at the reference rate. The keepers are weak and long so the pass gates win.
.subckt pfd_dff d ck q vdd vss
xckb ck ckb vdd vss pfd_inv wn=0.5u wp=1u
xt1n d ckb m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt1p d ck m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm1 m1 m2 vdd vss pfd_inv wn=0.5u wp=1u
xmk m2 m3 vdd vss pfd_inv wn=0.3u wp=0.3u l=0.26u
xt2n m3 ck m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xt2p m3 ckb m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xt3n m2 ck s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt3p m2 ckb s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xs1 s1 q vdd vss pfd_inv wn=0.5u wp=1u
xsk q s3 vdd vss pfd_inv wn=0.3u wp=0.3u l=0.26u
xt4n s3 ckb s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xt4p s3 ck s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends pfd_dff
