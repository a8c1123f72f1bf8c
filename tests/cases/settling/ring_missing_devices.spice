* ring input devices without the follower and its sink
.subckt ring vdd vss vctrl band3 band2 band1 band0 iref_ring pd bypass out
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbyp bypassb bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbyn bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmref iref_ring iref_ring vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.74p ad=1.16p ps=13.16u pd=8.58u
xmtc tb iref_ring vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmtb tb tb vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrfb iref_ring iquiet vss rppd w=0.5u l=400u b=0
xcfb iquiet vdd cap_cmim w=30u l=30u
xbsfp iquiet bypassb iref_ring vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbsfn iquiet bypass iref_ring vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdfp iquiet bypass iquiet vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdfn iquiet bypassb iquiet vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
cw_iquiet iquiet vss 3f
xmib ib iquiet vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmibsw vd1 pd ib vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm2 vs vd1 vdd vdd sg13_lv_pmos w=49.5u l=0.26u ng=13 as=7.54p ad=7.54p ps=56.1u pd=56.1u
xm3 ntune vd1 vdd vdd sg13_lv_pmos w=99u l=0.26u ng=25 as=14.79p ad=14.5p ps=109.5u pd=107.3u
xrt vs vss vss rppd w=2u l=22u b=0
xm1off vd1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdtn ntune ntune vss vss sg13_lv_nmos w=9.7u l=0.13u ng=3 as=1.875p ad=1.875p ps=14.09u pd=14.09u
xmtcopy ptune ntune vss vss sg13_lv_nmos w=38.8u l=0.13u ng=10 as=6.751p ad=5.626p ps=50.04u pd=41.7u
xdtp ptune ptune vdd vdd sg13_lv_pmos w=132u l=0.13u ng=33 as=19.72p ad=19.72p ps=145.9u pd=145.9u
xtoffn ntune pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtoffp ptune pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
cw_ptune ptune vss 5f
cw_ntune ntune vss 5f
.ends
