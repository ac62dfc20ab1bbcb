* Power-on reset

.subckt por VDD VSS RST_N

* detector: one PMOS threshold above a three-stage PTAT offset
* Bias it fully only while reset is asserted: its branches run at tens of nA so that it follows a 100 us ramp.
* Once released, the trickle feeds keep the offset alive at about 2 nA a branch, for the brown-out comparator.
* reference, about 35 nA at 0.82 V while RST_N is low
XMreference reference RST_N VDD VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMmirror reference reference VSS VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PTAT stages: a diode and a follower of 150 fingers like it at the same current, n Ut ln(150) each
* 0.5 um: long enough for weak inversion to hold at every corner, short enough to settle in microseconds
* Draw the followers as fingers of the diode's width: a single wide finger adds a narrow-width threshold
* shift that the corners move. Keep their gate area near 75 um2, because thin-oxide gate leakage of much
* larger devices eats the bias.
XMfeed1 stage1 RST_N VDD VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdiode1 stage1 stage1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfollower1 VDD stage1 offset1 VSS sg13_lv_nmos w=150u l=0.5u ng=150 as=26p ad=26p ps=54u pd=54u
* two units: the follower's own and the next diode's
XMsink1 offset1 reference VSS VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfeed2 stage2 RST_N VDD VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdiode2 stage2 stage2 offset1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfollower2 VDD stage2 offset2 VSS sg13_lv_nmos w=150u l=0.5u ng=150 as=26p ad=26p ps=54u pd=54u
XMsink2 offset2 reference VSS VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfeed3 stage3 RST_N VDD VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdiode3 stage3 stage3 offset2 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfollower3 VDD stage3 offset3 VSS sg13_lv_nmos w=150u l=0.5u ng=150 as=26p ad=26p ps=54u pd=54u
XMsink3 offset3 reference VSS VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* threshold device, about 100 nA against the load at the trip
XMthreshold detect offset3 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* load, a long NMOS in strong inversion; its spread moves the trip by n Ut ln(ratio) only
* Switch it off at its source once released: with its own gate on the trigger, its 0.2 pF coupled the
* falling trigger into the detector and the release chattered.
XMload detect VDD load_source VSS sg13_lv_nmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMload_switch load_source trigger VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* holds the detector's output once released, which gives the hysteresis
XMhold detect trigger VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMgood_p good_b detect VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMgood_n good_b detect VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* current-starved delay, about 0.7 us from detection to release at 1.0 V
* long: about 85 nA into the delay capacitor
XMcharge delay good_b VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* clears the delay node while the supply is below the trip
XMclear delay good_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCdelay delay VSS cap_cmim w=8u l=8u

* master bias for the trickle feeds and the brown-out load, on from the first tenths of a volt
* about 68 nA while reset is asserted, 17 nA once released (tt, 1.0 V)
XMbias_fast bias_n VSS bias_mid VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* in series once released: a quarter of the current
XMbias_slow bias_mid VSS VDD VDD sg13_lv_pmos w=0.15u l=150u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbias_bypass bias_mid RST_N VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Tie bias_mid to the supply: without it, the channel charge of the two long devices, lumped at their
* terminals, drives this node to -4 V on the ramp before the bypass conducts.
XCbias_mid bias_mid VDD cap_cmim w=12u l=12u
* 10 fingers: each copy below is one of them
XMbias_diode bias_n bias_n VSS VSS sg13_lv_nmos w=1.5u l=2u ng=10 as=0.51p ad=0.51p ps=6.2u pd=6.2u
XMtrickle_sink trickle_bias bias_n VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtrickle_diode trickle_bias trickle_bias VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trickle feeds, copies of the trickle diode
XMtrickle_reference reference trickle_bias VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtrickle_stage1 stage1 trickle_bias VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtrickle_stage2 stage2 trickle_bias VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtrickle_stage3 stage3 trickle_bias VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* brown-out comparator: a second threshold device above the same offset
* narrower than the detector's threshold: sets the trip near 0.6 V against a one-finger load
XMbrownout supply_ok offset3 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* load's gate: follows the bias while the supply is high, held once it falls
* thick oxide: refreshes near the full supply, cut off as the supply falls
XMbrownout_pass bias_n VDD brownout_gate VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* samples the full bias while reset is asserted
XMbrownout_sample bias_n trigger brownout_gate VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XChold brownout_gate VSS cap_cmim w=4u l=4u
XMbrownout_load supply_ok brownout_gate VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbrownout_p brownout supply_ok VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbrownout_n brownout supply_ok VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMbrownout_clear delay brownout VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Schmitt trigger, PMOS pair strong for a high falling threshold
XMtrigger_p1 trigger_p delay VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtrigger_p2 trigger delay trigger_p VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtrigger_n2 trigger delay trigger_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtrigger_n1 trigger_n delay VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* weak feedback pair: narrow hysteresis
XMtrigger_pfb trigger_p trigger VSS VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtrigger_nfb trigger_n trigger VDD VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output
* drives the controller reset, a kit buffer and the detector's bias
XMout_p RST_N trigger VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMout_n RST_N trigger VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
Cwire_reference reference VSS 2f
Cwire_offset3 offset3 VSS 2f
Cwire_detect detect VSS 2f
Cwire_delay delay VSS 2f
Cwire_trigger trigger VSS 2f
Cwire_trigger_p trigger_p VSS 1f
Cwire_trigger_n trigger_n VSS 1f
Cwire_good_b good_b VSS 1f
Cwire_bias_n bias_n VSS 1f
Cwire_trickle_bias trickle_bias VSS 1f
Cwire_supply_ok supply_ok VSS 2f
Cwire_brownout brownout VSS 2f
Cwire_rst_n RST_N VSS 5f

.ends
