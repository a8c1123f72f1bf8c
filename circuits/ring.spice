* ring: current-starved three-stage VCO with a 4-bit band bank, quiet bias and one buffered tap
.subckt ring vdd vss vctrl band3 band2 band1 band0 iref_ring pd bypass out

* control inverters
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbyp bypassb bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbyn bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* reference diode for the bias cell's 40 uA sink
xmref iref_ring iref_ring vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.74p ad=1.16p ps=13.16u pd=8.58u

* static reference
* The loop holds xmz at the 10 uA of xmzs and its gate at 0.8 vsn, so xrs and xrsil carry
* (|Vgs| - 0.2 vdd) / 0.8. Taking 0.2 vdd off the gate drive raises the current at ss and low
* vdd, where the stages are slow, and lowers it at ff and high vdd. xmzs copies the bias cell's
* rising current, so |Vgs| falls only a little hot, and the rsil part (+3100 ppm/K) brings the
* current down by 15 to 20% from -40 to 125 C, which is what the stages need.
* Note that the static current follows the bias cell's ring reference at about a third of its
* relative change, so the bias cell's settling shows in the start-up error.
xmtc tb iref_ring vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmtb tb tb vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrs vdd vsm vss rppd w=2u l=4.8u b=0
xrsil vsm vsn vss rsil w=2u l=52u b=0
xrk1 vsn vg vss rppd w=0.5u l=40u b=0
xrk2 vg vss vss rppd w=0.5u l=160u b=0
xmz cy vg vdd vdd sg13_lv_pmos w=12u l=1u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xmzs cy tb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* pass device, wide so it stays saturated with 0.2 V across it at 1.14 V
xmf nstat_raw cy vsn vdd sg13_lv_pmos w=200u l=0.26u ng=50 as=30.16p ad=29p ps=223.1u pd=214.5u
xmfoff cy pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xccy cy vss cap_cmim w=6u l=6u

* start-up kick
* xmk3 pulls the pass gate down until the static diode conducts, then xmk2 holds the kick
* node low.
xmk1 kick pd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xmk2 kick nstat_raw vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmk3 cy kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmkoff kick pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* static lines
* 0.5 um diodes, then 208 kohm and 1.35 pF on each line (about 0.5 us with the stage gates).
* The bypass gates short the filter while bypass is high. Each is a transmission gate so the
* charge of its two halves cancels when bypass falls, and wide enough to settle the lines
* within 200 ns at ss and -40 C. The P line sits near 0.5 V there, where both halves are
* weak, so its gate is twice the N line's.
xdsn nstat_raw nstat_raw vss vss sg13_lv_nmos w=25.1u l=0.5u ng=7 as=4.159p ad=4.159p ps=31.01u pd=31.01u
xmsc pstat_raw nstat_raw vss vss sg13_lv_nmos w=25.1u l=0.5u ng=7 as=4.159p ad=4.159p ps=31.01u pd=31.01u
xdsp pstat_raw pstat_raw vdd vdd sg13_lv_pmos w=75.4u l=0.5u ng=19 as=11.51p ad=11.51p ps=85.17u pd=85.17u
xrfp pstat_raw pstat vss rppd w=0.5u l=400u b=0
xrfn nstat_raw nstat vss rppd w=0.5u l=400u b=0
xcfp pstat vdd cap_cmim w=30u l=30u
xcfn nstat vss cap_cmim w=30u l=30u
xbspp pstat bypassb pstat_raw vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xbspn pstat bypass pstat_raw vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xbsnn nstat bypass nstat_raw vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xbsnp nstat bypassb nstat_raw vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
* Half-size dummies on the filter side, gated the other way, take up the channel charge
* that each half leaves there when bypass falls (the halves alone left -0.11% at ff, 125 C).
xdpp pstat bypass pstat vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xdpn pstat bypassb pstat vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xdnn nstat bypassb nstat vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xdnp nstat bypass nstat vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xsoffp pstat_raw pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsoffp2 pstat pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsoffn nstat_raw pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsoffn2 nstat pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* follower bias filter
* The bias cell's mirrors reached the tuning current through the follower's Vgs, about a
* quarter of the ring's noise. Their gate line gets 208 kohm and 1.35 pF (0.57 MHz), shorted
* while bypass is high like the static lines. With 2.4 pF on a 20 uA reference the line slewed
* for about 100 ns after pd fell and the start-up error at slow was 0.64%.
xrfb iref_ring iquiet vss rppd w=0.5u l=400u b=0
xcfb iquiet vdd cap_cmim w=30u l=30u
xbsfp iquiet bypassb iref_ring vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbsfn iquiet bypass iref_ring vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdfp iquiet bypass iquiet vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdfn iquiet bypassb iquiet vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* V-to-I, flipped follower
* xm1 carries 10 uA in weak inversion, so vctrl - Vgs1 sits across xrt. xm2 and xm3 are wide
* so that xm1 keeps 0.12 V of drain headroom at 0.8 V at 1.14 V and 125 C, where narrower ones
* flattened the top of W. A wider xm1 would turn on lower at ss and -40 C (0.33 V), but 96 um
* put 0.2 pF on vctrl.
* xmbl sinks 15 uA from vs, more than xm1 carries, so xm2 stays on below W. Without it the
* follower switched off under about 0.3 V at ff and -40 C and came back slowly on the way up,
* which cost a quarter of the local Kvco at the bottom of W. The replica sinks a quarter as
* much, so the offset cancels on the static line.
xmib ib iquiet vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmibsw vd1 pd ib vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm1 vd1 vctrl vs vss sg13_lv_nmos w=48u l=0.5u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
xm2 vs vd1 vdd vdd sg13_lv_pmos w=49.5u l=0.26u ng=13 as=7.54p ad=7.54p ps=56.1u pd=56.1u
xm3 ntune vd1 vdd vdd sg13_lv_pmos w=99u l=0.26u ng=25 as=14.79p ad=14.5p ps=109.5u pd=107.3u
xrt vs vss vss rppd w=2u l=22u b=0
xmbl vs tb vss vss sg13_lv_nmos w=6u l=1u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xm1off vd1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* replica follower
* A quarter-size copy of the V-to-I at vc (0.42 vdd) carries Vgs1 of the same corner and
* temperature. Its current is taken off the static line, so the stages see
* static + (vctrl - vc) / rt and Vgs1 drops out. Without it the tuning current at the mid tap
* rose by half from -40 to 125 C. The copy sits before the filter, so its noise is filtered.
xrc1 vdd vc vss rppd w=0.5u l=140u b=0
xrc2 vc vcb vss rppd w=0.5u l=100u b=0
xrcsw vcb pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmibr ibr iquiet vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmibrsw vd1r pd ibr vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm1r vd1r vc vsr vss sg13_lv_nmos w=12u l=0.5u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xm2r vsr vd1r vdd vdd sg13_lv_pmos w=12.4u l=0.26u ng=4 as=2.175p ad=2.175p ps=16.4u pd=16.4u
xm3r dr vd1r vdd vdd sg13_lv_pmos w=12.4u l=0.26u ng=4 as=2.175p ad=2.175p ps=16.4u pd=16.4u
xrtr vsr vss vss rppd w=0.5u l=22u b=0
xmblr vsr tb vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm1roff vd1r pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdr dr dr vss vss sg13_lv_nmos w=1.2u l=0.5u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xsr nstat_raw dr vss vss sg13_lv_nmos w=9.6u l=0.5u ng=3 as=1.856p ad=1.856p ps=13.96u pd=13.96u

* tuning lines, unfiltered because only this path must follow vctrl within 1.5 ns
* The P diode carries the stages' own current (unit ratio), because at 1:4 its gates added
* 0.8 ns at slow. Diodes and tuning starve devices are 0.13 um, see ring_stage.
xdtn ntune ntune vss vss sg13_lv_nmos w=9.7u l=0.13u ng=3 as=1.875p ad=1.875p ps=14.09u pd=14.09u
xmtcopy ptune ntune vss vss sg13_lv_nmos w=38.8u l=0.13u ng=10 as=6.751p ad=5.626p ps=50.04u pd=41.7u
xdtp ptune ptune vdd vdd sg13_lv_pmos w=132u l=0.13u ng=33 as=19.72p ad=19.72p ps=145.9u pd=145.9u
xtoffn ntune pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtoffp ptune pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* stages
xs1 n3 n1 vdd vss nstat ntune pstat ptune band3 band2 band1 band0 pd ring_stage
xs2 n1 n2 vdd vss nstat ntune pstat ptune band3 band2 band1 band0 pd ring_stage
xs3 n2 n3 vdd vss nstat ntune pstat ptune band3 band2 band1 band0 pd ring_stage

* output buffer
* sized for fbdiv and outdiv clock inputs and about 20 fF of wire
xb1 n3 b1 vdd vss ring_inv
xmbp2 out b1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmbn2 out b1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
cw_b1 b1 vss 1f
cw_out out vss 5f

* wire loads of the bias lines
cw_pstat pstat vss 5f
cw_nstat nstat vss 5f
cw_ptune ptune vss 5f
cw_ntune ntune vss 5f
cw_iquiet iquiet vss 3f
.ends

.subckt ring_stage a y vdd vss nstat ntune pstat ptune band3 band2 band1 band0 pd

* starve devices
* Static parts are four times their diodes, the N tuning part four times and the P tuning part
* once. The tuning parts are 0.13 um so they stay saturated at the top of W: at 0.26 um they
* left saturation as the tuning current rose and local Kvco fell by a third across W.
xmpss ps pstat vdd vdd sg13_lv_pmos w=301.6u l=0.5u ng=76 as=44.88p ad=43.73p ps=332.2u pd=323.6u
xmpst ps ptune vdd vdd sg13_lv_pmos w=132u l=0.13u ng=33 as=19.72p ad=19.72p ps=145.9u pd=145.9u
xmnss ns nstat vss vss sg13_lv_nmos w=100.4u l=0.5u ng=26 as=15.68p ad=14.56p ps=116.2u pd=107.9u
xmnst ns ntune vss vss sg13_lv_nmos w=38.8u l=0.13u ng=10 as=6.751p ad=5.626p ps=50.04u pd=41.7u
* inverter, wide so the starve devices set the edge current at ss and 1.14 V
xmpi y a ps vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=15.08p ad=13.92p ps=111.5u pd=103u
xmni y a ns vss sg13_lv_nmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
* power-down hold, on every stage for equal load
xmhold y pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* band bank, 103 fF fixed and a 30 fF unit
xcf y vss cap_cmim w=8.3u l=8.3u
xc0 y c0 cap_cmim w=4.5u l=4.5u
xc1 y c1 cap_cmim w=4.5u l=4.5u m=2
xc2 y c2 cap_cmim w=4.5u l=4.5u m=4
xc3 y c3 cap_cmim w=4.5u l=4.5u m=8
xsw0 c0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsw1 c1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsw2 c2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xsw3 c3 band3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
* same load as the output tap
xload y yb vdd vss ring_inv
cw_yb yb vss 1f
cw_y y vss 4f
.ends

.subckt ring_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends
