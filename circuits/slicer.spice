* Data slicer (placeholder)
.subckt slicer RFP RFN CLK INHIBIT RX VDD VSS
XM1 RX CLK VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XM2 RX INHIBIT VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
.ends
