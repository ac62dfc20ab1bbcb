* Supply limiter

.subckt limiter VDD VSS CLAMP

* Trip where VDD exceeds a PTAT reference by two PMOS source-gate drops: the reference's rise with
* temperature cancels the drops' fall, and its stages grow at ff where the drops shrink.
* The shunt and the overload device share one drive node, CLAMP, so the storage capacitor stays the
* loop's dominant pole.

* quiet supply for the reference, 1 Mohm and 0.2 pF
* Feed the ladder through it: straight from VDD, the followers' drain overlap lifted the reference with
* every fast supply rise.
XRfilter VDD ladder_supply VSS rhigh w=0.5u l=370u
XCfilter ladder_supply VSS cap_cmim w=12u l=12u

* bias root, about 10 nA at 1.0 V, shared six ways by the mirror
* 300 um: long enough for nanoamps, gate at VSS so it needs no start-up
XMroot bias_n VSS ladder_supply ladder_supply sg13_lv_pmos w=0.15u l=300u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Keep the mirrors at 0.5/2 um: 10 um lengths held the ladder off for tens of microseconds after a supply dip.
XMbias_n bias_n bias_n VSS VSS sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMbias_sink bias_p bias_n VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbias_p bias_p bias_p ladder_supply ladder_supply sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PTAT reference: four stages of a diode and a follower of 150 fingers like it, n Ut ln(150) each
* 0.3 um fingers: a third of the follower capacitance, so the reference keeps up with a -12 dBm start
* sinks of two units: the follower's own and the next diode's
XMfeed1 stage1 bias_p ladder_supply ladder_supply sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdiode1 stage1 stage1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfollower1 ladder_supply stage1 offset1 VSS sg13_lv_nmos w=45u l=0.5u ng=150 as=7.8p ad=7.8p ps=54u pd=54u
XMsink1 offset1 bias_n VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfeed2 stage2 bias_p ladder_supply ladder_supply sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdiode2 stage2 stage2 offset1 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfollower2 ladder_supply stage2 offset2 VSS sg13_lv_nmos w=45u l=0.5u ng=150 as=7.8p ad=7.8p ps=54u pd=54u
XMsink2 offset2 bias_n VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfeed3 stage3 bias_p ladder_supply ladder_supply sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdiode3 stage3 stage3 offset2 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfollower3 ladder_supply stage3 offset3 VSS sg13_lv_nmos w=45u l=0.5u ng=150 as=7.8p ad=7.8p ps=54u pd=54u
XMsink3 offset3 bias_n VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfeed4 stage4 bias_p ladder_supply ladder_supply sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdiode4 stage4 stage4 offset3 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfollower4 ladder_supply stage4 reference VSS sg13_lv_nmos w=45u l=0.5u ng=150 as=7.8p ad=7.8p ps=54u pd=54u
* one unit: the follower's own
XMsink4 reference bias_n VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Divide fast supply steps onto the reference, about half, with 96 fF from VDD and 54 fF to VSS: the
* stages follow a supply rise only at nanoamps, and a larger input gate alone carried the reference fully
* along with VDD, so the supply overshot to 1.48 V at +5 dBm.
* One ratio serves every corner only roughly: the reference's own level is lower at slow and higher at
* fast, so a fast rise lifts it too far at slow and too little at fast.
XCup VDD reference cap_cmim w=8u l=8u
XCdown reference VSS cap_cmim w=6u l=6u
* pull-down for a reference lifted above its level, one stage step above its gate: the last follower
* can only raise it and its sink takes a nanoampere
* 4 um long: little current at the fast corner's level
XMpull VSS offset3 reference reference sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sense: a wide PMOS drop and a small PMOS input on the reference, about 0.1 uA at the trip
* current limiter, long and gated from VSS: caps the sense while the reference is still low on a cold
* start (its effect alone was not measured)
XMlimit sense_source VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* each in its own well, so no body effect adds to the drops
* 2 um fingers: one wide finger has a higher threshold
XMdrop sense_drop sense_drop sense_source sense_source sg13_lv_pmos w=64u l=0.25u ng=32 as=11.5p ad=11.5p ps=80u pd=80u
* input small, 1 um2 of gate on the reference
XMsense CLAMP reference sense_drop sense_drop sg13_lv_pmos w=4u l=0.25u ng=2 as=0.72p ad=0.72p ps=5.4u pd=5.4u
* 2.9 Mohm: the overload device starts near 0.1 uA of sense
XRpull CLAMP VSS VSS rhigh w=0.5u l=1100u
* about 100 fF to VDD: turns the clamp on during a fast supply rise, adds a zero to the loop and holds
* CLAMP still against the carrier coupled through the overload device
XCfeed VDD CLAMP cap_cmim w=8u l=8u

* shunt, NMOS on VDD
* 0.13 um: of 0.13, 0.25 and 0.5 um, the least leakage at ff 70 C
XMshunt VDD CLAMP VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 as=3.7p ad=3.4p ps=15u pd=13.6u

* wire loads
Cwire_reference reference VSS 2f
Cwire_bias_n bias_n VSS 2f
Cwire_clamp CLAMP VSS 10f

.ends
