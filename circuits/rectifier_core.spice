* Rectifier core

* MIM bottom plates (MINUS) sit on RFP, RFN or VSS; the benches take their capacitance from the extraction.
* Diodes are 3 um / 0.2 um: at ss 0 C, 0.2 um gave more current than 0.13 or 0.35 um, and wider
* diodes cost input capacitance for little more current once the inductor is retuned.
.subckt rectifier_core RFP RFN VDD VSS MOD CLAMP

* lower stage, VSS to RFN
* pump capacitor, 0.30 pF, about 100 times a diode (2 to 4 fF)
XCpump_low pump_low RFP cap_cmim w=14.2u l=14.2u
* clamp diode on the substrate
XMclamp_low VSS VSS pump_low VSS sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* peak diode, well on its cathode
XMpeak_low RFN RFN pump_low RFN sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* upper stage, RFN to VDD
* pump capacitor, as the lower stage
XCpump_high pump_high RFP cap_cmim w=14.2u l=14.2u
* clamp diode, well on its cathode
XMclamp_high pump_high pump_high RFN pump_high sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* peak diode, well on its cathode
XMpeak_high VDD VDD pump_high VDD sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* stage reservoirs, 2.4 pF each
* RFN is the RF return, so they also hold it within about 20 mV of VSS at the carrier
XCreservoir_low RFN VSS cap_cmim w=40u l=40u
XCreservoir_high VDD RFN cap_cmim w=40u l=40u

* backscatter switch
* coupling capacitors, 0.30 pF a side
XCcouple_p switch_p RFP cap_cmim w=14.2u l=14.2u
XCcouple_n switch_n RFN cap_cmim w=14.2u l=14.2u
* gate bypass, 1 pF
* Hold MOD at RF ground here: through the driver's output resistance alone, the carrier coupled
* into the gate cost about 2.5 uW at -10 dBm.
XCbypass MOD VSS cap_cmim w=26u l=26u
* switch, 4 um for about 300 ohm against 430 ohm of coupling reactance
XMswitch switch_p MOD switch_n VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* leakers, minimum width, on with the switch and off while it is open
* Use 1 um length: at 0.13 um their drain-induced leakage at the 1.4 V crest set most of the open branch loss.
XMleak_p switch_p MOD VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMleak_n switch_n MOD VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* overload device, in parallel with the switch and driven by the limiter
* As CLAMP rises it detunes the input, so the excess carrier is reflected instead of rectified.
* 4 um as the switch: fully on it detunes as far as the closed switch does
XMoverload switch_p CLAMP switch_n VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
