* pfd_pump: tristate PFD and feedback-matched charge pump, drawn as one cell
.subckt pfd_pump vdd vss ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp out pwin
xpfd vdd vss ref fb pfd_en up upb dn dnb pwin pfd
xpump vdd vss up upb dn dnb pump_en code2 code1 code0 iref_pump iref_amp out pump
.ends pfd_pump

* tristate phase-frequency detector with phase window flag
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
* The 3/6 um inverters and the 9/6 um NAND are three times their first sizes, so that the drawn wiring
* on up_set, dn_set and start (7 to 12 fF) lengthens the reset little at slow. With the first sizes
* the extracted cell's reset ran from 164 ps at fast to 268 ps at slow.
xup_set up_qb up_set vdd vss pfd_inv wn=3u wp=6u
xdn_set dn_qb dn_set vdd vss pfd_inv wn=3u wp=6u
xstart up_set dn_set start vdd vss pfd_nand2 w=9u wp=6u

* reset ramp
* ramp rises through the resistor into the cap_cmim while start is low, and is pulled down once either
* qb is high again. qb rises only once its flip-flop has cleared, so a reset always completes.
* The resistor is rhigh because its negative temperature coefficient shortens the RC at slow (125 C)
* and lengthens it at fast (-40 C), against the gates in the loop. At the crossings (slow at -40 C,
* fast at 125 C) it works with the gates instead (307 and 131 ps there with the first gate sizes).
* 9 um, because the pull-up's resistance grows at slow and 125 C, where the rhigh's falls
xrc_p rd start vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=2.61p ad=2.61p ps=18.58u pd=18.58u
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
* lock rises. The 6/12 um inverter keeps the buffer's load off q and drives the drawn wiring of
* up_qn and dn_qn (about 24 fF). The buffer then runs on q inverted, so its out and outb ports swap.
xup_inv up_q up_qn vdd vss pfd_inv wn=6u wp=12u
xdn_inv dn_q dn_qn vdd vss pfd_inv wn=6u wp=12u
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
* The 12 um series pull-up settles q, with its drawn wiring, before the reset of the later pulse
* arrives. With 5 um the later pulse came out short near lock on the extracted cell, and the gain
* there read 1.12 at slow. The reset device is as wide, so that it ends its fight with the pull-up
* while r is still rising. Widening it from 4 to 8 um alone took about 30 ps off the reset at slow.
xqn q qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xqr q r vss vss sg13_lv_nmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xqp1 q1 r vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.48p ad=1.8p ps=24.58u pd=12.3u
xqp2 q qb q1 vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=1.8p ad=3.48p ps=12.3u pd=24.58u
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

* current-steering charge pump, geometric code, op-amp trimmed up current
.subckt pump vdd vss up upb dn dnb en code2 code1 code0 iref_pump iref_amp out

* code decoder to thermometer enables, active low
xdec code2 code1 code0 t1b t2b t3b t4b t5b t6b t7b vdd vss pump_decoder
xenb en enb vdd vss pump_inv

* reference diode, 24 units for 8 uA
* Units are 0.5/1 um, long enough for the code legs below to match.
xpref iref_pump iref_pump vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=24 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* geometric DAC: 24 base units plus thermometer legs of 4, 5, 5, 7, 8, 9 and 10 units (17% steps)
* The leg switches are minimum length and drop about 10 mV at the leg currents. The base leg has an
* always-on switch so that every leg sees the same drop.
xleg0 dac0 iref_pump vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=24 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsw0 dac vss dac0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xleg1 dac1 iref_pump vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=4 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsw1 dac t1b dac1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xleg2 dac2 iref_pump vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=5 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsw2 dac t2b dac2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xleg3 dac3 iref_pump vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=5 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsw3 dac t3b dac3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xleg4 dac4 iref_pump vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=7 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsw4 dac t4b dac4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xleg5 dac5 iref_pump vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=8 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsw5 dac t5b dac5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xleg6 dac6 iref_pump vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=9 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsw6 dac t6b dac6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xleg7 dac7 iref_pump vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=10 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsw7 dac t7b dac7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* dn source, twice the DAC current (16 to 48 uA)
* L = 1 um for output resistance and flicker noise. The 1 pF on the gate keeps the switch kicks
* off the mirror, whose own time constant is near 1 ns.
xnref dac dac vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xndn sn dac vss vss sg13_lv_nmos w=1u l=1u ng=1 m=8 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcdac dac vss cap_cmim w=26u l=26u

* up source, 0.7 of the dn current fixed plus a trim part set by the op-amp
* The 3/1 um units are wide so that the source still holds its current with about 0.25 V across it,
* which is what is left at slow with vout at 0.85 V. The fixed part was 0.8 with a trim of a quarter
* of it, but at fast, code 0 and 0.30 V the fixed part alone reached the dn current (the dump switch
* holds sp near 0.6 V), so the op-amp hit its rail and up and dn parted by 3.9%. The gate capacitor
* does the same job as the one on dac.
xnup bpf dac vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpbpf bpf bpf vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=5 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xcbpf bpf vdd cap_cmim w=26u l=26u
xpupf sp bpf vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=7 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xpupt sp bpt vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=3 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* switch drivers
* Every switch has its own gate of the same kind, the dump ones with en tied on, so the edges of a
* pair line up. Rise and fall are kept equal on purpose: the switches turn on at a level that moves
* with vout, and unequal edges would turn that into a pulse-width error between up and dn.
xgup_out up en gup_out vdd vss pump_nand
xgup_dump upb vdd gup_dump vdd vss pump_nand
xgdn_out dnb enb gdn_out vdd vss pump_nor
xgdn_dump dn vss gdn_dump vdd vss pump_nor

* steering switches, minimum length for small gate charge
xswup out gup_out sp vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xswupx x gup_dump sp vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xswdn out gdn_out sn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xswdnx x gdn_dump sn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u

* dump node, held at out by the op-amp through the trim current
* x carries both idle currents, so the op-amp sets Iup = Idn at the present vout. 2 pF keeps x within
* 25 mV over a 1 ns one-sided pulse at 48 uA. The 40 kohm and 2 pF give the loop its zero near 2 MHz,
* below its crossover.
* The generator draws at most 30 um a side, so each 2 pF cap is four 18 um units.
xcx x vss cap_cmim w=18u l=18u m=4
xamp x out bpt iref_amp vdd vss pump_amp
xrz bpt bpz vss rppd w=0.5u l=76u b=0
xcc bpz vdd cap_cmim w=18u l=18u m=4

.ends pump

* rail-to-rail transconductor
.subckt pump_amp inp inn o iref vdd vss
* 10 uA reference, 2.5 uA tails
xpa iref iref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpt tp iref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpn nb iref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xna nb nb vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnt tn nb vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* NMOS pair into a PMOS mirror, L = 1 um for offset
xn1 an inp tn vss sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xn2 o inn tn vss sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xl1 an an vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xl2 o an vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* PMOS pair folded onto the same mirror
* The folding keeps the output near the mirror voltage at any input level, which holds the systematic
* offset to about 3 mV. With two separate loads it reached 50 mV at 0.30 V and cost 20 ps.
xp1 f1 inp tp vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xp2 f2 inn tp vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xf1 f1 f1 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xg1 o f1 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xf2 f2 f2 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xg2 an f2 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends pump_amp

* rise and fall matched into the switch gate
.subckt pump_nand a b y vdd vss
xna y a mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnb mid b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpa y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpb y b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends pump_nand

* rise and fall matched into the switch gate
.subckt pump_nor a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpa mid a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpb y b mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends pump_nor

.subckt pump_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends pump_inv

* minimum-size static gates
* t1b = nor3(c0, c1, c2), t2b = nor(c1, c2), t3b = not(c2 or c1 c0), t4b = not c2,
* t5b = not(c2 (c1 or c0)), t6b = nand(c2, c1), t7b = nand3(c2, c1, c0)
.subckt pump_decoder c2 c1 c0 t1b t2b t3b t4b t5b t6b t7b vdd vss
xt1n0 t1b c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt1n1 t1b c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt1n2 t1b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt1p0 t1a c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt1p1 t1c c1 t1a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt1p2 t1b c2 t1c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

xt2n1 t2b c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt2n2 t2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt2p1 t2a c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt2p2 t2b c2 t2a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

xt3n2 t3b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt3n1 t3b c1 t3a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt3n0 t3a c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt3p2 t3c c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt3p1 t3b c1 t3c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt3p0 t3b c0 t3c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

xt4n t4b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt4p t4b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

xt5n2 t5b c2 t5a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt5n1 t5a c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt5n0 t5a c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt5p2 t5b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt5p1 t5c c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt5p0 t5b c0 t5c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

xt6n2 t6b c2 t6a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt6n1 t6a c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt6p2 t6b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt6p1 t6b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

xt7n2 t7b c2 t7a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt7n1 t7a c1 t7c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt7n0 t7c c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt7p2 t7b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt7p1 t7b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt7p0 t7b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends pump_decoder
