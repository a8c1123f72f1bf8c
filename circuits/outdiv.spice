* outdiv: TSPC divide-by-two with enable at terminal count and 200 fF driver
.subckt outdiv vdd vss clk rst en sync out

* local clock buffer
* Only rising edges of clk are used, so its duty cycle does not reach out.
* 1/2 um keeps the ring's tap load near 4 fF, 2/4 um drives three flip-flops.
xclk1 clk clkb vdd vss outdiv_inv wn=1 wp=2
xclk2 clkb clki vdd vss outdiv_inv wn=2 wp=4
cw_clki clki vss 3f

* enable load window
* sync (fb) is high for two clk cycles. We load en only on the second of them,
* so en from the reference domain has almost two cycles to settle and every
* start lands on the same clk edge.
xsync sync clki rst syncdb syncd vdd vss outdiv_tspc
xload sync syncd loadb vdd vss outdiv_nand2
xloadinv loadb load vdd vss outdiv_inv wn=0.4 wp=0.8
xpick load en pickb vdd vss outdiv_nand2
xhold loadb enq holdb vdd vss outdiv_nand2
xnext pickb holdb next vdd vss outdiv_nand2
xen next clki rst enqb enq vdd vss outdiv_tspc

* toggle
* Disabling only clears the next state, so a high half is always finished.
xtoggle enqb tq toggle vdd vss outdiv_nor2
xff toggle clki rst tqb tq vdd vss outdiv_tspc
cw_tqb tqb vss 1f

* output chain
* Taper of about 4 from qb to the 200 fF converter input. The flip-flop's qb
* rises one stage later than it falls (about 20 ps), so the P/N ratios favour
* the edge that follows a rising qb. The sizes give 50.0% at the slow corner
* and 50.2% at tt and fast with 500 MHz out.
xbuf1 tqb b1 vdd vss outdiv_inv wn=0.9 wp=1.6
xbuf2 b1 b2 vdd vss outdiv_inv wn=3 wp=6.5
xbuf3 b2 out vdd vss outdiv_inv wn=10.5 wp=23
cw_b2 b2 vss 2f
cw_out out vss 5f
.ends

* positive-edge TSPC flip-flop, reset holds qb high
* Same sizes as fbdiv_tspc, which counts past 2.2 GHz at the slow corner.
.subckt outdiv_tspc d clk rst qb q vdd vss
* input stage, PMOS doubled for the two in series
xm1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm2 x clk a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* precharge and evaluate, evaluate stack widest so y falls before qb droops
xm4 p rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm5 y clk p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm6 y x b vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm7 b clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm8 y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* output stage, 1.2 um stack for the chain input and the feedback gate
xm9 qb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm10 qb y c vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm11 c clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xm12 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xm13 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
.ends

.subckt outdiv_inv a y vdd vss wn=0.4 wp=0.8
xmp y a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.29p} ad={wp*0.29p} ps={2*(wp+0.29)*1u} pd={2*(wp+0.29)*1u}
xmn y a vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.29p} ad={wn*0.29p} ps={2*(wn+0.29)*1u} pd={2*(wn+0.29)*1u}
.ends

* enable and toggle gates, near minimum size for one-cycle paths at 1 GHz
.subckt outdiv_nand2 a b y vdd vss
xmpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmna y a m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmnb m1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends

.subckt outdiv_nor2 a b y vdd vss
xmpa m1 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpb y b m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmna y a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmnb y b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
.ends
