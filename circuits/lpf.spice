* lpf: second-order passive loop filter
.subckt lpf vctrl vz vss
* R: 8 kohm of rppd, 2 um wide for matching to the bias resistor
xr1 vctrl vz vss rppd w=2e-6 l=10.8e-6 b=0 m=1
* C1: 24 pF
xc1 vz vss cap_cmim w=40e-6 l=40e-6 m=10
* C2 drawn part
xc2 vctrl vss cap_cmim w=20e-6 l=20e-6 m=1
.ends
