* Tag front end top level

.subckt frontend RFP RFN VDD VSS CLK INHIBIT MOD RX RST_N
Xsupply RFP RFN VDD VSS CLK INHIBIT MOD RX frontend_without_reset
Xreset VDD VSS RST_N por
.ends

* Everything but the power-on reset, for benches that have no use for it
.subckt frontend_without_reset RFP RFN VDD VSS CLK INHIBIT MOD RX

* blocks
* the limiter's CLAMP drives the core's overload device
Xrectifier RFP RFN VDD VSS MOD CLAMP rectifier_core
Xstorage VDD VSS storage_cap
Xlimiter VDD VSS CLAMP limiter
Xslicer RFP RFN CLK INHIBIT RX VDD VSS slicer
Xpads RFP RFN VSS input_pads

.ends

* Pad estimates
.subckt input_pads RFP RFN VSS
Cpad_rfp RFP VSS 30f
Cpad_rfn RFN VSS 30f
.ends
