.subckt first A1 A2 B1 B2 WA WB
XA1 A1 A1 0 WA sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XB1 B1 B1 0 WB sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XC1 A1 B1 cap_cmim w=7u l=7u m=1
XA2 A2 A2 0 WA sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XB2 B2 B2 0 WB sg13_lv_nmos w=3u l=0.13u ng=1 m=1
.ends
.subckt second A1 A2 B1 B2 WA WB
XB2 B2 B2 0 WB sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XA2 A2 A2 0 WA sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XC1 A1 B1 cap_cmim w=7u l=7u m=1
XB1 B1 B1 0 WB sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XA1 A1 A1 0 WA sg13_lv_nmos w=3u l=0.13u ng=1 m=1
.ends
