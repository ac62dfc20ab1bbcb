* Storage capacitor

.subckt storage_cap VDD VSS

* four 158 um squares, 150 pF in about 100,000 um2
* bottom plates on VSS, where their parasitic costs nothing
XCunit1 VDD VSS cap_cmim w=158u l=158u
XCunit2 VDD VSS cap_cmim w=158u l=158u
XCunit3 VDD VSS cap_cmim w=158u l=158u
XCunit4 VDD VSS cap_cmim w=158u l=158u

.ends
