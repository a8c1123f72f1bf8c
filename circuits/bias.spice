* bias: beta multiplier and ratiometric pump reference
.subckt bias vdd vss pd iref_pump iref_amp iref_ring

* power-down inverter, minimum size
xinvp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* beta multiplier core, 5 uA a branch
* K = 4 with 20.5 kohm sets the current. L = 2 um on the NMOS so the 2x and 4x outputs below
* track the core while their pins sit 0.1 to 0.2 V above vn.
xm1 vn vn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm2 vp vn rs vss sg13_lv_nmos w=2u l=2u ng=1 m=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrs rs vss vss rppd w=2u l=160u b=0
xm3 vp vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm4 vn vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* start-up
* The pull-up is long and weak, so it draws under 1 uA once xms2 holds the kick node low.
xms1 kick pd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xms2 kick vn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xms3 kick pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xms4 vp kick vn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* power-down clamps, minimum size
xmpd1 vp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpd2 vn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpd3 vg pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* amplifier and ring references, 2x and 8x the core
* The ring's 40 uA charges its follower bias filter within the start-up window.
xmamp iref_amp vn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmring iref_ring vn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=8 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* vdd/5 divider, five equal 40 kohm units drawing 6 uA
* The header is wide so its on-resistance moves the ratio by under 0.3%.
xmdh dtop pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrd1 dtop d1 vss rppd w=0.5u l=77.6u b=0
xrd2 d1 d2 vss rppd w=0.5u l=77.6u b=0
xrd3 d2 d3 vss rppd w=0.5u l=77.6u b=0
xrd4 d3 vx vss rppd w=0.5u l=77.6u b=0
xrd5 vx vss vss rppd w=0.5u l=77.6u b=0

* amplifier forcing vr to vx
* PMOS input because vx is only 0.24 V. The pair and its load are large (16 and 8 um2) to hold
* the offset near 2 mV, about 0.8% of the pump current, one sigma.
xmt tail vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmia oa vr tail vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmib o1 vx tail vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmla oa oa vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmlb o1 oa vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* second stage, so vg can rise above the input pair's drains at 1.14 V
* xmcs is small to keep the Miller node light, and the 40 kohm in series with Cc moves the
* zero into the left half plane (phase margin 66 to 73 degrees over the corners).
xmcs vg o1 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmcl vg vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xcc vg cz cap_cmim w=11.5u l=11.5u
xrz cz o1 vss rppd w=0.5u l=77.6u b=0

* pump reference, vx across 15 units of the filter's 2 kohm resistor
* Each unit is 2 um wide and placed in the same orientation as the loop filter's units, so
* Icp*R tracks over temperature and process.
xmf iref_pump vg vr vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xru1 vr u1 vss rppd w=2u l=15.2u b=0
xru2 u1 u2 vss rppd w=2u l=15.2u b=0
xru3 u2 u3 vss rppd w=2u l=15.2u b=0
xru4 u3 u4 vss rppd w=2u l=15.2u b=0
xru5 u4 u5 vss rppd w=2u l=15.2u b=0
xru6 u5 u6 vss rppd w=2u l=15.2u b=0
xru7 u6 u7 vss rppd w=2u l=15.2u b=0
xru8 u7 u8 vss rppd w=2u l=15.2u b=0
xru9 u8 u9 vss rppd w=2u l=15.2u b=0
xru10 u9 u10 vss rppd w=2u l=15.2u b=0
xru11 u10 u11 vss rppd w=2u l=15.2u b=0
xru12 u11 u12 vss rppd w=2u l=15.2u b=0
xru13 u12 u13 vss rppd w=2u l=15.2u b=0
xru14 u13 u14 vss rppd w=2u l=15.2u b=0
xru15 u14 vss vss rppd w=2u l=15.2u b=0

* wire loads
cw_vn vn vss 3f
cw_vp vp vss 3f
cw_vg vg vss 2f
cw_vr vr vss 3f
cw_pump iref_pump vss 5f
cw_amp iref_amp vss 5f
cw_ring iref_ring vss 5f
.ends bias
