* pfd_pump as an extraction writes it: one level, inner nets renamed
.subckt pfd_pump vdd vss ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp out pwin
xm1 xpfd_up_qn xpfd_up_q vss vss sg13_lv_nmos w=3u l=0.13u
xm3 out xpump_gup_out xpump_sp vdd sg13_lv_pmos w=3u l=0.13u
xr1 xpfd_rd xpfd_ramp vss rhigh w=0.5u l=1.11u b=0
xc1 xpump_x vss cap_cmim w=36u l=36u
.ends pfd_pump
