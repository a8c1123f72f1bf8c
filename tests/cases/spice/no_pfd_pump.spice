* a netlist without pfd_pump
.subckt lpf vctrl vz vss
xr vctrl vz rppd w=1u l=10u b=0
xc1 vz vss cap_cmim w=30u l=30u
.ends
