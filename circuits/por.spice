* Power-on reset

.subckt por VDD VSS RST_N

* detector: a PMOS and an NMOS diode in series conduct once VDD passes both thresholds
* long narrow units: a few nA at 1.0 V
XMstring_p string string VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMstring_n string string VSS VSS sg13_lv_nmos w=0.15u l=200u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* mirrors the string current about 110 times
XMsense detect string VSS VSS sg13_lv_nmos w=1.6u l=20u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* Gate the load from RST_N: it holds the detector in reset until released, then turns off,
* which gives hysteresis and leaves no static load current.
XMload detect RST_N VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* current-starved delay, about 2 us to the trigger
* long: about 170 nA into the delay capacitor at 1.0 V
XMcharge delay detect VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* clears the delay node in reset
XMclear delay detect VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCdelay delay VSS cap_cmim w=8u l=8u

* Schmitt trigger
* Size the PMOS pair strong: the falling threshold must lie above the 0.4 V that the delay
* node keeps through a supply dip, so the reset asserts again.
XMtrigger_p1 trigger_p delay VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtrigger_p2 trigger delay trigger_p VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtrigger_n2 trigger delay trigger_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtrigger_n1 trigger_n delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* weak feedback pair: narrow hysteresis
XMtrigger_pfb trigger_p trigger VSS VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtrigger_nfb trigger_n trigger VDD VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output
* drives the controller reset, a kit buffer and the detector load
XMout_p RST_N trigger VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMout_n RST_N trigger VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
Cwire_string string VSS 2f
Cwire_detect detect VSS 2f
Cwire_delay delay VSS 2f
Cwire_trigger trigger VSS 2f
Cwire_rst_n RST_N VSS 5f

.ends
