* Supply limiter (placeholder)
.subckt limiter VDD VSS
XM1 VDD VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
.ends
