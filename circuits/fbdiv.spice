* fbdiv: TSPC Johnson counter dividing clk by 6 to 10, rst and fb retimed on clk
.subckt fbdiv vdd vss clk n3 n2 n1 n0 rst fb

* local clock buffer
* 1/2 um keeps the ring's tap load near 4 fF. 4.5/9 um drives the 10 flip-flops
* (about 70 fF with wire) rail to rail at 2.1 GHz at the slow corner.
xclk1 clk clkb vdd vss fbdiv_inv wn=1 wp=2
xclk2 clkb clki vdd vss fbdiv_inv wn=4.5 wp=9
cw_clki clki vss 8f

* rst synchroniser
* rst is sampled as data, not through a reset input, because a TSPC stage
* released by its reset needs about 110 ps of recovery and would decide the
* restart a tenth of a cycle ahead of the ring edge. Three gate delays on d,
* against the clock buffer's two loaded ones, put the decision just after the
* ring edge at the clk pin. The second stage is reset at once, so assertion
* stays asynchronous, and rst must stay high over one clk cycle to clear the
* first.
xrst1 rst rstb vdd vss fbdiv_inv wn=0.3 wp=0.6
xrst2 rstb rsti vdd vss fbdiv_inv wn=0.6 wp=1.2
xrst3 rsti rstn vdd vss fbdiv_inv wn=0.3 wp=0.6
cw_rsti rsti vss 2f
xsync1 rstn clki vss sync1b sync1 vdd vss fbdiv_tspc
xsync2 sync1 clki rsti sync2b sync2 vdd vss fbdiv_tspc
* 1/2 um drives the eight reset inputs of the counter and retimer (about 20 fF).
xrstc sync2 rstc vdd vss fbdiv_inv wn=1 wp=2
cw_rstc rstc vss 3f

* select decode
* Every code lands on a ratio of 6 to 10, so a bad code can never stop the
* counter. n2 is not needed for 6 to 10. The gates are static and set only
* while rst is held, so they are near minimum size.
xn3inv n3 n3b vdd vss fbdiv_inv wn=0.3 wp=0.6
xn1inv n1 n1b vdd vss fbdiv_inv wn=0.3 wp=0.6
xs4 n3b n0 n3 n1b ns4 vdd vss fbdiv_aoi22
xs4inv ns4 s4 vdd vss fbdiv_inv wn=0.3 wp=0.6
xs5 n1 n0 n3 ns5 vdd vss fbdiv_oai21
xs5inv ns5 s5 vdd vss fbdiv_inv wn=0.3 wp=0.6
xt3 n3 s4 t3 vdd vss fbdiv_nor2
xt3inv t3 t3b vdd vss fbdiv_inv wn=0.3 wp=0.6
xt4 ns4 s5 t4 vdd vss fbdiv_nor2
xt4inv t4 t4b vdd vss fbdiv_inv wn=0.3 wp=0.6
xt5inv s5 t5b vdd vss fbdiv_inv wn=0.3 wp=0.6
xodd7 t4 n0 odd7b vdd vss fbdiv_nand2
xodd7inv odd7b odd7 vdd vss fbdiv_inv wn=0.3 wp=0.6
xodd9 s5 n0 odd9b vdd vss fbdiv_nand2
xodd9inv odd9b odd9 vdd vss fbdiv_inv wn=0.3 wp=0.6

* feedback taps
* k = ceil(N/2). The counter feeds back qb(k), and qb(k-1) as well for odd N.
* Static transmission gates pick the taps, so the loop sees a series resistance
* and not another gate delay.
xtapk3 qb3 tapk t3 t3b vdd vss fbdiv_pass
xtapk4 qb4 tapk t4 t4b vdd vss fbdiv_pass
xtapk5 qb5 tapk s5 t5b vdd vss fbdiv_pass
xtapo7 qb3 tapodd odd7 odd7b vdd vss fbdiv_pass
xtapo9 qb4 tapodd odd9 odd9b vdd vss fbdiv_pass
* even N: hold the second input high, 0.5 um is enough for a static level
xtapeven tapodd n0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
cw_tapk tapk vss 1.5f
cw_tapodd tapodd vss 1.5f

* counter
* The first three stages are set, not cleared, by rst. That starts the count
* three cycles on and makes up for the two synchroniser edges and the output
* retime, so the first fb edge is the Nth ring edge after rst falls.
xff1 tapk tapodd clki rstc qb1 q1 vdd vss fbdiv_tspc_and_set
xff2 q1 clki rstc qb2 q2 vdd vss fbdiv_tspc_set
xff3 q2 clki rstc qb3 q3 vdd vss fbdiv_tspc_set
xff4 q3 clki rstc qb4 q4 vdd vss fbdiv_tspc
xff5 q4 clki rstc qb5 q5 vdd vss fbdiv_tspc
xff6 q5 clki rstc qb6 q6 vdd vss fbdiv_tspc
xff7 q6 clki rstc qb7 q7 vdd vss fbdiv_tspc

* terminal count tap
* fb is q(k+2) and qb(k), two stages past the loop, which makes every pulse
* two cycles wide. The taps are taken
* apart from the loop's own to keep load off qb(k).
xtapc3 qb5 tapcountb t3 t3b vdd vss fbdiv_pass
xtapc4 qb6 tapcountb t4 t4b vdd vss fbdiv_pass
xtapc5 qb7 tapcountb s5 t5b vdd vss fbdiv_pass
xtapq3 q3 tapq t3 t3b vdd vss fbdiv_pass
xtapq4 q4 tapq t4 t4b vdd vss fbdiv_pass
xtapq5 q5 tapq s5 t5b vdd vss fbdiv_pass
xcount tapcountb tapq count vdd vss fbdiv_nor2
cw_tapcountb tapcountb vss 1.5f
cw_tapq tapq vss 1.5f

* retiming and output
xout count clki rstc fb vdd vss fbdiv_out
cw_fb fb vss 4f
.ends

* fb retimed on the ring clock and buffered
* 1.6/3.2 um drives the PFD, the outdiv sync input and the route (about 20 fF).
.subckt fbdiv_out count clk rst fb vdd vss
xffo count clk rst fbo fbq vdd vss fbdiv_tspc
xfb1 fbq fbb vdd vss fbdiv_inv wn=0.6 wp=1.2
xfb2 fbb fb vdd vss fbdiv_inv wn=1.6 wp=3.2
.ends

* positive-edge TSPC flip-flop, reset holds qb high
.subckt fbdiv_tspc d clk rst qb q vdd vss
* input stage
* x must rise within the low half of clk through two PMOS in series, so the
* PMOS are twice the NMOS.
xm1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm2 x clk a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* precharge and evaluate
* y must fall well before qb can droop, so the evaluate stack is the widest.
* The 0.3 um reset pull-down only has to win while the precharge is cut off.
xm4 p rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm5 y clk p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm6 y x b vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm7 b clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm8 y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* output stage
* qb drives up to 15 fF of taps. 1.2 um in the stack sets a fall of about
* 100 ps at the slow corner, and the 1.5 um y discharge stays faster so the
* usual TSPC dip on qb, while y falls, stays above the next threshold.
xm9 qb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm10 qb y c vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm11 c clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm12 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xm13 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
.ends

* TSPC flip-flop on a.b, reset holds qb high
.subckt fbdiv_tspc_and a b clk rst qb q vdd vss
* input stage with the AND merged in
* This is the feedback loop's critical stage. Two PMOS in series (clk and one
* input) must raise x within the low half of clk, hence 1 to 1.2 um.
xm1 u a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm2 u b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 x clk u vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm4 x a v vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
xm5 v b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
* precharge and evaluate, sized as in fbdiv_tspc
xm6 p rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm7 y clk p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm8 y x c vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm9 c clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm10 y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* output stage, sized as in fbdiv_tspc
xm11 qb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm12 qb y e vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm13 e clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm14 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xm15 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
.ends

* TSPC flip-flop set by rst
* rst pulls x low, so y stays high and qb falls at the next clk high. The
* 0.5 um pull-down beats the two series PMOS and keeps the critical node light.
.subckt fbdiv_tspc_set d clk rst qb q vdd vss
xm1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm2 x clk a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm4 x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm5 y clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm6 y x b vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm7 b clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm9 qb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm10 qb y c vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm11 c clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm12 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xm13 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
.ends

* the AND-input flip-flop set by rst, as fbdiv_tspc_set
.subckt fbdiv_tspc_and_set a b clk rst qb q vdd vss
xm1 u a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm2 u b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 x clk u vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm4 x a v vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
xm5 v b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
xm6 x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm7 y clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm8 y x c vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm9 c clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm11 qb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm12 qb y e vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm13 e clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm14 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xm15 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
.ends

* transmission gate for a static tap select
* 1/1.5 um puts about 1.5 kohm in the loop at the slow corner, against a few fF.
.subckt fbdiv_pass a y on onb vdd vss
xmn a on y vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp a onb y vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
.ends

.subckt fbdiv_inv a y vdd vss wn=0.4 wp=0.8
xmp y a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.29p} ad={wp*0.29p} ps={2*(wp+0.29)*1u} pd={2*(wp+0.29)*1u}
xmn y a vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.29p} ad={wn*0.29p} ps={2*(wn+0.29)*1u} pd={2*(wn+0.29)*1u}
.ends

* static decode gates, near minimum size
.subckt fbdiv_nand2 a b y vdd vss
xmpa y a vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmpb y b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmna y a m1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmnb m1 b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
.ends

.subckt fbdiv_nor2 a b y vdd vss
xmpa m1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmpb y b m1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends

* y = not(a.b + c.d)
.subckt fbdiv_aoi22 a b c d y vdd vss
xmpa m1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmpb m1 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmpc y c m1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmpd y d m1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmna y a m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnb m2 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnc y c m3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnd m3 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends

* y = not((a + b).c)
.subckt fbdiv_oai21 a b c y vdd vss
xmpa m1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmpb y b m1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmna y a m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnb y b m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnc m2 c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends
