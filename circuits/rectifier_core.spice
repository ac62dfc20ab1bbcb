* Rectifier core (placeholder)
.subckt rectifier_core RFP RFN VDD VSS MOD
XC1 RFP n1 cap_cmim w=5u l=5u
XC2 RFP n2 cap_cmim w=5u l=5u
XM1 n1 RFN RFN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2 VDD n1 n1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM3 n2 VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM4 RFN n2 n2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XC3 RFN VSS cap_cmim w=10u l=10u
XC4 VDD RFN cap_cmim w=10u l=10u
XM5 MOD MOD VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
.ends
