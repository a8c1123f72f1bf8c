* ring: current-starved three-stage VCO with a 3-bit band bank and one buffered tap
.subckt ring vdd vss vctrl band2 band1 band0 iref_ring pd out

* power-down inverter
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* reference diode for the bias cell's 20 uA sink
xmref iref_ring iref_ring vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* floor current, Vgs/R
* M1c runs at 5 uA and its Vgs is held across R1c, so the floor falls by about 60%
* from -40 C to 125 C. That cancels the rise of the V-to-I (its Vgs falls) and of
* the starve mirrors with temperature, which with a floor copied from the bias
* cell's PTAT reference moved band 3 by 66% over the range.
xmcb cb iref_ring vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmcbsw cy pd cb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm1c cy cx vss vss sg13_lv_nmos w=48u l=0.5u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
xm2c pdc cy cx vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xr1c cx crb vss rppd w=1u l=32u b=0
xrcsw crb pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
* 24 uA at 25 C, copied three times into the starve bias
xm3c pdc pdc vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xm4c nsum pdc vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u
xm3coff pdc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* V-to-I, a flipped follower
* M1 carries a fixed 5 uA, so vctrl - Vgs1 sits across R1 and the current is linear
* from about 0.25 V. In weak inversion the 0.5 um length gives the lowest Vgs1 (lower
* than 0.26 or 1 um), and 48 um keeps the load on vctrl near 50 fF.
xmib ib iref_ring vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmibsw vd1 pd ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm1 vd1 vctrl vs vss sg13_lv_nmos w=48u l=0.5u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
* M2 feeds R1 and M3 copies it twice into the starve bias. They are wide so that M1
* keeps 0.1 V of drain headroom at vctrl = 0.8 V at 1.14 V and 125 C.
xm2 vs vd1 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=10 as=6.96p ad=5.8p ps=51.48u pd=42.9u
xm3 nsum vd1 vdd vdd sg13_lv_pmos w=80u l=0.26u ng=20 as=12.76p ad=11.6p ps=94.38u pd=85.8u
* about 8.5 kohm with its switch
xr1 vs rb vss rppd w=1u l=32u b=0
* The power-down switch sits under R1. In M1's drain, with its gate at vdd, it ran
* out of overdrive and flattened the tuning above about 0.75 V at the slow corner.
xrsw rb pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xm1off vd1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* starve bias
* Minimum length on the bias diodes and the starve devices keeps their gate load
* small, so a step on vctrl reaches the ring in about 1 ns. With 0.26 um starve
* devices and 0.5 um diodes it took about 4 ns, a pole too close to the loop.
xmnd nsum nsum vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmnp pbias nsum vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmpd pbias pbias vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
xnoff nsum pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpoff pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* stages
xs1 n3 n1 vdd vss nsum pbias band2 band1 band0 pd ring_stage
xs2 n1 n2 vdd vss nsum pbias band2 band1 band0 pd ring_stage
xs3 n2 n3 vdd vss nsum pbias band2 band1 band0 pd ring_stage

* output buffer
* sized for fbdiv and outdiv clock inputs and about 20 fF of wire
xb1 n3 b1 vdd vss ring_inv
xmbp2 out b1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmbn2 out b1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
cw_b1 b1 vss 1f
cw_out out vss 5f
.ends

* starved inverter with its band bank
* PMOS fingers stay at 4 um or less. The kit's PMOS model loses current above about
* 15 um a finger (a 40 um single finger gives a quarter of a 20 um one).
.subckt ring_stage a y vdd vss nbias pbias band2 band1 band0 pd

* starve devices, 8 times the bias diodes
xmps ps pbias vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32 as=19.72p ad=18.56p ps=145.9u pd=137.3u
xmns ns nbias vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=10.44p ad=9.28p ps=77.22u pd=68.64u

* inverter
* Wide, so the starve devices rather than the inverter set the edge current.
* Narrower inverters compress the tuning at 1.14 V and 125 C.
xmpi y a ps vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=10.44p ad=9.28p ps=77.22u pd=68.64u
xmni y a ns vss sg13_lv_nmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u

* power-down hold, on every stage for equal load
xmhold y pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* band bank
* 38 fF fixed and a 25 fF unit, about 10% of the node a unit, so adjacent bands
* overlap widely while eight units still cover the corner spread
xcf y vss cap_cmim w=5u l=5u
xc0 y c0 cap_cmim w=4.1u l=4.1u
xc1 y c1 cap_cmim w=4.1u l=4.1u m=2
xc2 y c2 cap_cmim w=4.1u l=4.1u m=4
xsw0 c0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsw1 c1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsw2 c2 band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

* same load as the output tap
xload y yb vdd vss ring_inv
cw_yb yb vss 1f
cw_y y vss 4f
.ends

.subckt ring_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends
