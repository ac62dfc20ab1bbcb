* Tag front end top level

.subckt frontend RFP RFN VDD VSS CLK INHIBIT MOD RX RST_N

* blocks
Xrectifier RFP RFN VDD VSS MOD rectifier_core
Xstorage VDD VSS storage_cap
Xlimiter VDD VSS limiter
Xreset VDD VSS RST_N por
Xslicer RFP RFN CLK INHIBIT RX VDD VSS slicer

* pad estimates
Cpad_rfp RFP VSS 30f
Cpad_rfn RFN VSS 30f

Xrectifier_loads RFP RFN VDD VSS rectifier_core_loads

.ends

* Estimated wire loads of the rectifier core, dropped once the core is drawn and extracted
.subckt rectifier_core_loads RFP RFN VDD VSS

* MIM bottom plates, 7.1 aF/um2 and 27.5 aF/um
* three 14.2 um squares on RFP (two pump, one coupling)
Cplates_rfp RFP VSS 8.97f
* one 40 um square (upper reservoir) and one 14.2 um square (coupling) on RFN
Cplates_rfn RFN VSS 18.75f

* routing
Cwire_rfp RFP VSS 3f
Cwire_rfn RFN VSS 3f
Cwire_vdd VDD VSS 5f

.ends
