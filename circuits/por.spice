* Power-on reset

.subckt por VDD VSS RST_N

* bias: long NMOS chain under a PMOS diode, mirrored 1:16 into every branch
* 16 units against one in each mirror
XMbias_diode pbias pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
* 8 x 40 um in series: about 28 nA at 1.0 V, settled within 5 us of power-up
* narrowest, longest unit: least current per area
XMbias_sink1 pbias VDD bias1 VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbias_sink2 bias1 VDD bias2 VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbias_sink3 bias2 VDD bias3 VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbias_sink4 bias3 VDD bias4 VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbias_sink5 bias4 VDD bias5 VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbias_sink6 bias5 VDD bias6 VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbias_sink7 bias6 VDD bias7 VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbias_sink8 bias7 VDD VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* one bias unit into the NMOS line
XMbias_mirror nbias pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same unit as the stack, so the sinks match it
XMbias_nmos nbias nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PTAT stack: each stage lifts its output by n UT ln(32) over the one below
* Draw the 32 follower units as separate devices in layout; one instance with m stands in here.
* one bias unit
XMptat_source1 ptat_gate1 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* unit width: W 0.5 um keeps clear of the narrow-width shift
XMptat_diode1 ptat_gate1 ptat_gate1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the width ratio of the stage
XMptat_follower1 VDD ptat_gate1 ptat1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
* two units: the follower and the diode above
XMptat_sink1 ptat1 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMptat_source2 ptat_gate2 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_diode2 ptat_gate2 ptat_gate2 ptat1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_follower2 VDD ptat_gate2 ptat2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
XMptat_sink2 ptat2 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMptat_source3 ptat_gate3 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_diode3 ptat_gate3 ptat_gate3 ptat2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_follower3 VDD ptat_gate3 ptat3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
XMptat_sink3 ptat3 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMptat_source4 ptat_gate4 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_diode4 ptat_gate4 ptat_gate4 ptat3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_follower4 VDD ptat_gate4 ptat4 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
XMptat_sink4 ptat4 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMptat_source5 ptat_gate5 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_diode5 ptat_gate5 ptat_gate5 ptat4 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_follower5 VDD ptat_gate5 ptat5 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
XMptat_sink5 ptat5 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* threshold: one NMOS threshold over the PTAT stack, against the bias current
* narrow, so its threshold sets the release
XMsense sense VDD ptat5 VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* bias unit, mirrored 1:1 below
XMsense_load sense sense VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsense_mirror good sense VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one bias unit: the current the sense device must beat
XMgood_sink good nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* hysteresis: a second bias unit joins the sense current once the supply is good
* one bias unit
XMhysteresis_source hysteresis pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum switch
XMhysteresis_switch good low hysteresis VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* long inverter: good moves slowly, so keep its crossing current small
XMlow_p low good VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMlow_n low good VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* current-starved delay, about 2 us to the trigger
* eight bias units charge the delay node
XMdelay_source delay_feed pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
* minimum switches
XMdelay_switch delay low delay_feed VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdelay_reset delay low VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCdelay delay VSS cap_cmim w=4u l=4u

* held-supply dip detector: the held node keeps the last level when VDD drops,
* so the inverter on it clears the delay node even when the bias has collapsed
* well on the held node so it cannot discharge into VDD
XMhold_diode held held VDD held sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XChold held VSS cap_cmim w=5u l=5u
* strong PMOS, weak long NMOS: trips with VDD well below the held level
XMdip_p dip VDD held held sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdip_n dip VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* clears the delay node within the 10 us dip
XMdip_clear delay dip VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Schmitt trigger
* minimum devices, PMOS twice as wide
XMtrigger_p1 trigger_p delay VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrigger_p2 trigger delay trigger_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrigger_n2 trigger delay trigger_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtrigger_n1 trigger_n delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtrigger_pfb trigger_p trigger VSS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtrigger_nfb trigger_n trigger VDD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output
* drives the controller reset and a kit buffer
XMout_p RST_N trigger VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMout_n RST_N trigger VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
Cwire_pbias pbias VSS 2f
Cwire_nbias nbias VSS 2f
Cwire_good good VSS 5f
Cwire_low low VSS 5f
Cwire_delay delay VSS 2f
Cwire_trigger trigger VSS 2f
Cwire_rst_n RST_N VSS 5f

.ends
