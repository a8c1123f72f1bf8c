* lpf: second-order passive loop filter
.subckt lpf vctrl vz vss

* R, four 2 kohm units, 7.99 kohm with the heads at typical and 25 C
* The units are 2 um wide and placed in the same orientation as the pump reference's units in the
* bias, so Icp*R tracks.
xr1 vctrl r1 vss rppd w=2u l=15.2u b=0
xr2 r1 r2 vss rppd w=2u l=15.2u b=0
xr3 r2 r3 vss rppd w=2u l=15.2u b=0
xr4 r3 vz vss rppd w=2u l=15.2u b=0

* C1, ten 2.4 pF plates
xc1 vz vss cap_cmim w=39.95u l=39.95u m=10

* C2, the drawn part
* Sized with the vctrl_cap testbench so that with the pump, ring, preset and wiring the total on
* vctrl is 0.75 pF at typical.
xc2 vctrl vss cap_cmim w=20.07u l=20.07u

* wire loads
cw_vctrl vctrl vss 5f
cw_vz vz vss 10f
.ends lpf
