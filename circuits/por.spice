* Power-on reset (placeholder)
.subckt por VDD VSS RST_N
XM1 RST_N VDD VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XM2 RST_N VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
.ends
