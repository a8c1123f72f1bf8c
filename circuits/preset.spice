* preset: switched rppd ladder that holds vctrl and C1 at a tap during calibration
.subckt preset vdd vss sel1 sel0 bypass vctrl vz

* decoding, minimum-size static CMOS
xinv_sel1 sel1 sel1b vdd vss preset_inv
xinv_sel0 sel0 sel0b vdd vss preset_inv
xinv_bypass bypass bypassb vdd vss preset_inv
xnor_on sel1 sel0 offn vdd vss preset_nor2
xnand_low sel1 sel0b low_n vdd vss preset_nand2
xnand_mid sel1b sel0 mid_n vdd vss preset_nand2
xnand_high sel1 sel0 high_n vdd vss preset_nand2

* gate drivers, sized for edges of about 1 ns into the wide switches
xdrv_on offn on onb vdd vss preset_driver
xdrv_low low_n low lowb vdd vss preset_driver
xdrv_mid mid_n mid midb vdd vss preset_driver
xdrv_high high_n high highb vdd vss preset_driver
xnand_follow on bypass follow_n vdd vss preset_nand2
xdrv_follow follow_n follow followb vdd vss preset_driver

* header and footer
* Wide so that their few ohms barely move the taps, and the end units below are trimmed by the
* typical on-resistance. Both are off while sel is 0, so the ladder then draws no current.
xhead top onb vdd vdd sg13_lv_pmos w=800u l=0.13u ng=80 as=118.9p ad=116p ps=843.8u pd=823.2u
xfoot bot on vss vss sg13_lv_nmos w=320u l=0.13u ng=32 as=49.3p ad=46.4p ps=349.9u pd=329.3u

* ladder, 24 units of 50 ohm: 9, 3.5, 3.5 and 8 from the top
* Every segment is made of the same unit (a half is two in parallel), so the tap ratios hold at
* every corner with the contact heads included.
xr1 top r1 vss rppd w=4u l=0.4605u b=0
xr2 r1 r2 vss rppd w=4u l=0.5u b=0
xr3 r2 r3 vss rppd w=4u l=0.5u b=0
xr4 r3 r4 vss rppd w=4u l=0.5u b=0
xr5 r4 r5 vss rppd w=4u l=0.5u b=0
xr6 r5 r6 vss rppd w=4u l=0.5u b=0
xr7 r6 r7 vss rppd w=4u l=0.5u b=0
xr8 r7 r8 vss rppd w=4u l=0.5u b=0
xr9 r8 tap_high vss rppd w=4u l=0.5u b=0
xr10 tap_high r10 vss rppd w=4u l=0.5u b=0
xr11 r10 r11 vss rppd w=4u l=0.5u b=0
xr12 r11 r12 vss rppd w=4u l=0.5u b=0
xr13a r12 tap_mid vss rppd w=4u l=0.5u b=0
xr13b r12 tap_mid vss rppd w=4u l=0.5u b=0
xr14 tap_mid r14 vss rppd w=4u l=0.5u b=0
xr15 r14 r15 vss rppd w=4u l=0.5u b=0
xr16 r15 r16 vss rppd w=4u l=0.5u b=0
xr17a r16 tap_low vss rppd w=4u l=0.5u b=0
xr17b r16 tap_low vss rppd w=4u l=0.5u b=0
xr18 tap_low r18 vss rppd w=4u l=0.5u b=0
xr19 r18 r19 vss rppd w=4u l=0.5u b=0
xr20 r19 r20 vss rppd w=4u l=0.5u b=0
xr21 r20 r21 vss rppd w=4u l=0.5u b=0
xr22 r21 r22 vss rppd w=4u l=0.5u b=0
xr23 r22 r23 vss rppd w=4u l=0.5u b=0
xr24 r23 r24 vss rppd w=4u l=0.5u b=0
xr25 r24 bot vss rppd w=4u l=0.4712u b=0

* tap select into the common node
* These carry the charge for C1, so each is wide where its tap gives it gate drive: the NMOS at
* the low tap, the PMOS at the high tap, and both at mid, where slow and cold leaves little of either.
xtg_low tap tap_low low lowb vdd vss preset_tg wn=100u wp=100u ng=10
xtg_mid tap tap_mid mid midb vdd vss preset_tg wn=200u wp=200u ng=20
xtg_high tap tap_high high highb vdd vss preset_tg wn=160u wp=160u ng=16

* common node to C1 while bypass is asserted
* The PMOS is narrow because its drain junction leaks about 65 pA/um into vz at 125 C.
xtg_follow vz tap follow followb vdd vss preset_tg wn=300u wp=60u ng=6

* common node to vctrl, and bypass across R
* Kept small because they load vctrl in the closed loop (about 20 fF together). With bypass
* asserted C1 is driven straight from the ladder, so vctrl does not rely on these to settle.
xtg_vctrl vctrl tap on onb vdd vss preset_tg wn=8u wp=8u ng=2
xtg_bypass vctrl vz bypass bypassb vdd vss preset_tg wn=8u wp=8u ng=2

* park the common node at vdd/2 while off, through 1 Mohm halves drawing 0.6 uA
* Otherwise it floats with the ladder to near vdd at hot corners, and the gates on vctrl and vz
* leak tens of nA. Held mid-rail, every off gate on those nodes sees a reverse Vgs.
xr_park1 vdd park vss rppd w=0.5u l=1950u b=0
xr_park2 park vss vss rppd w=0.5u l=1950u b=0
xtg_park tap park offn on vdd vss preset_tg wn=1u wp=1u ng=1

* wire loads
cw_tap tap vss 10f
cw_vctrl vctrl vss 2f
cw_vz vz vss 5f
.ends preset

.subckt preset_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
.ends preset_inv

.subckt preset_nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends preset_nand2

.subckt preset_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xpb y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
.ends preset_nor2

* active-low select in, true and complement out
.subckt preset_driver a_n y yb vdd vss
xfirst a_n y vdd vss preset_inv wn=2u wp=4u
xsecond y yb vdd vss preset_inv wn=2u wp=4u
.ends preset_driver

* transmission gate, with a on the inner diffusions of an even finger count
.subckt preset_tg a b en enb vdd vss wn=1u wp=1u ng=2
.param ng2={max(floor(ng/2),1)}
xn a en b vss sg13_lv_nmos w={wn} l=0.13u ng={ng} ad={ng2*wn/ng*0.29u} as={(ng-ng2+1)*wn/ng*0.29u} pd={ng2*2*(wn/ng+0.29u)} ps={(ng-ng2+1)*2*(wn/ng+0.29u)}
xp a enb b vdd sg13_lv_pmos w={wp} l=0.13u ng={ng} ad={ng2*wp/ng*0.29u} as={(ng-ng2+1)*wp/ng*0.29u} pd={ng2*2*(wp/ng+0.29u)} ps={(ng-ng2+1)*2*(wp/ng+0.29u)}
.ends preset_tg
