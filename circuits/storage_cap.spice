* Storage capacitor (placeholder)
.subckt storage_cap VDD VSS
XC1 VDD VSS cap_cmim w=50u l=50u m=4
.ends
