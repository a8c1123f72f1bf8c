* lpf: second-order passive loop filter
.subckt lpf vctrl vz vss

* R, four 2.16 kohm units, 8.62 kohm at typical and 25 C
* R is 8 kohm times 0.70 over the ring's least Kvco/f (0.649 per volt, ring bench at slow), so
* the 48 uA code still trims the weakest band to 4.24 MHz. C1 and C2 fall by the same factor.
* The units are 2 um wide and placed in the same orientation as the pump reference's units in the
* bias, so Icp*R tracks.
xr1 vctrl r1 vss rppd w=2u l=16.4u b=0
xr2 r1 r2 vss rppd w=2u l=16.4u b=0
xr3 r2 r3 vss rppd w=2u l=16.4u b=0
xr4 r3 vz vss rppd w=2u l=16.4u b=0

* C1, ten 2.22 pF plates
xc1 vz vss cap_cmim w=38.47u l=38.47u m=10

* C2, the drawn part
* Sized with the vctrl_cap testbench so that with the pump, ring, preset and wiring the total on
* vctrl is 0.695 pF at typical.
xc2 vctrl vss cap_cmim w=19.18u l=19.18u

* wire loads
cw_vctrl vctrl vss 5f
cw_vz vz vss 10f
.ends lpf
