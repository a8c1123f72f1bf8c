* pfd_pump as the schematic holds it
.subckt pfd_pump vdd vss ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp out pwin
xpfd vdd vss ref fb pfd_en up upb dn dnb pwin pfd
xpump vdd vss up upb dn dnb pump_en code2 code1 code0 iref_pump iref_amp out pump
.ends

.subckt pfd vdd vss ref fb en up upb dn dnb pwin
xr rd ramp vss rhigh w=0.5u l=1.11u b=0
xc ramp vss cap_cmim w=2u l=2u
xrc_n ramp start vss vss sg13_lv_nmos w=1u l=0.13u
.ends

.subckt pump vdd vss up upb dn dnb en code2 code1 code0 iref_pump iref_amp out
xm1 out gup sp vdd sg13_lv_pmos w=3u l=0.13u
.ends
