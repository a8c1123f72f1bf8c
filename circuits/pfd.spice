* pfd: tristate phase-frequency detector with phase window flag
.subckt pfd vdd vss ref fb en up upb dn dnb pwin

* input buffers, identical for ref and fb
xref_buf ref ref_ck ref_ckm vdd vss pfd_clkbuf
xfb_buf fb fb_ck fb_ckm vdd vss pfd_clkbuf

* up and dn flip-flops
xup_ff ref_ck rst up_q up_qb vdd vss pfd_flop
xdn_ff fb_ck rst dn_q dn_qb vdd vss pfd_flop

* reset start
* The ramp starts from a NAND of inverters on qb. A series pair gated by both qb turned on about
* 20 ps later when the two slow qb edges arrived together.
xup_set up_qb up_set vdd vss pfd_inv wn=1u wp=2u
xdn_set dn_qb dn_set vdd vss pfd_inv wn=1u wp=2u
xstart up_set dn_set start vdd vss pfd_nand2 w=3u wp=2u

* reset ramp
* ramp rises through the resistor into the cap_cmim while start is low, and is pulled down once either
* qb is high again. qb rises only once its flip-flop has cleared, so a reset always completes.
* The resistor is rhigh because its negative temperature coefficient shortens the RC at slow (125 C)
* and lengthens it at fast (-40 C), against the gates in the loop. At the crossings (slow at -40 C,
* fast at 125 C) it works with the gates instead, and the reset is about 307 and 130 ps there.
xrc_p rd start vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xr rd ramp vss rhigh w=0.5u l=1.11u b=0
xc ramp vss cap_cmim w=2u l=2u
* release, minimum width because its speed only sets the blind zone
xrc_n ramp start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* reset driver, en low holds both flip-flops reset
* 8/1 um, so the sense inverter trips low on the ramp
xsense ramp sense vdd vss pfd_inv wn=8u wp=1u
xrst_drv sense en rst vdd vss pfd_nand2 w=5u wp=16u

* complementary outputs to the pump switches
* A pulse that ends before q and the buffer behind it have settled comes out short, so the gain near
* lock rises. The 3/6 um inverter keeps the buffer's load off q. The buffer then runs on q inverted,
* so its out and outb ports swap.
xup_inv up_q up_qn vdd vss pfd_inv wn=3u wp=6u
xdn_inv dn_q dn_qn vdd vss pfd_inv wn=3u wp=6u
xup_out up_qn upb up vdd vss pfd_outbuf
xdn_out dn_qn dnb dn vdd vss pfd_outbuf

* phase window
* Each sampler takes its own output one window after its own input edge, and pwin is high when both
* were already low. The window delay is an RC, so it spreads less over the corners than gates would.
* The samplers watch up_qn and dn_qn, because their pass gates on q slowed its settling.
xref_win ref_ckm ref_win vdd vss pfd_window
xfb_win fb_ckm fb_win vdd vss pfd_window
xup_smp up_qn ref_win up_early vdd vss pfd_dff
xdn_smp dn_qn fb_win dn_early vdd vss pfd_dff
xpwin_n up_early dn_early pwin_n vdd vss pfd_nand2 w=0.5u wp=0.5u
xpwin pwin_n pwin vdd vss pfd_inv wn=0.5u wp=1u

* wire loads
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_rst rst vss 2f
cw_ramp ramp vss 1f
.ends pfd

.subckt pfd_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss w=1u wp=1u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
xna y a mid vss sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.15u} ad={w*0.29u} ps={2*w+0.3u} pd={2*(w+0.29u)}
xnb mid b vss vss sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.29u} ad={w*0.15u} ps={2*(w+0.29u)} pd={2*w+0.3u}
.ends pfd_nand2

* ck clocks the flip-flop and ckm starts the window line. 1/2 um stages, a fanout of about four.
.subckt pfd_clkbuf in ck ckm vdd vss
xi1 in inb vdd vss pfd_inv wn=1u wp=2u
xi2 inb ck vdd vss pfd_inv wn=1u wp=2u
xi3 ck ckm vdd vss pfd_inv wn=0.5u wp=1u
cw_ck ck vss 1f
.ends pfd_clkbuf

* edge-triggered flip-flop with D tied high, reset acting on q through xqr
* armed is charged while ck is low and r is low, and the ck edge then pulls qb low. r clears q at once
* through xqr, and armed and qb follow behind it. The 0.3/0.5 um keepers hold armed and qb wherever
* they would float, and lose to every driven edge.
.subckt pfd_flop ck r q qb vdd vss
* armed node, 1 um, it only has to settle within half a period
xap1 a1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.15p ps=2.58u pd=1.3u
xap2 armed r a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.15p ad=0.29p ps=1.3u pd=2.58u
xan armed r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xak armed qb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* qb, low from the clock edge until reset, 2 um for a quick qb fall into the reset pull-up
xbp qb armed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbn1 qb ck b1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.3p ps=4.58u pd=2.3u
xbn2 b1 armed vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3p ad=0.58p ps=2.3u pd=4.58u
xbk qb q vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xbkn qb q vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* q = nor(qb, r)
* The 5 um series pull-up settles q well inside the shortest pulse, and the 4 um reset device wins
* against it while r is still rising.
xqn q qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xqr q r vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xqp1 q1 r vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.45p ad=0.75p ps=10.58u pd=5.3u
xqp2 q qb q1 vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=0.75p ad=1.45p ps=5.3u pd=10.58u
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
* 34 um of 0.5 um rppd (about 18 kohm) into 54 fF. The line is 5 um longer than with the latch
* flip-flops, because q now falls later after its reset and the samplers see it through its inverter.
.subckt pfd_window in out vdd vss
xi1 in w1 vdd vss pfd_inv wn=0.5u wp=1u
xr w1 w2 vss rppd w=0.5u l=34u b=0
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
