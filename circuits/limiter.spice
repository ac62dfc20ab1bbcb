* Supply limiter

.subckt limiter VDD VSS

* bias: long NMOS chain under a PMOS diode, mirrored 1:16 into every branch
* 16 units against one in each mirror
XMbias_diode pbias pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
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

* PTAT stack, n UT ln(40) a stage
* Draw the 40 follower units as separate devices in layout; one instance with m stands in here.
* one bias unit
XMptat_source1 ptat_gate1 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* unit width: W 0.5 um keeps clear of the narrow-width shift
XMptat_diode1 ptat_gate1 ptat_gate1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the width ratio of the stage
XMptat_follower1 VDD ptat_gate1 ptat1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=40
* two units: the follower and the diode above
XMptat_sink1 ptat1 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMptat_source2 ptat_gate2 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_diode2 ptat_gate2 ptat_gate2 ptat1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_follower2 VDD ptat_gate2 ptat2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=40
XMptat_sink2 ptat2 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMptat_source3 ptat_gate3 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_diode3 ptat_gate3 ptat_gate3 ptat2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_follower3 VDD ptat_gate3 ptat3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=40
XMptat_sink3 ptat3 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMptat_source4 ptat_gate4 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_diode4 ptat_gate4 ptat_gate4 ptat3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_follower4 VDD ptat_gate4 ptat4 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=40
XMptat_sink4 ptat4 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMptat_source5 ptat_gate5 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_diode5 ptat_gate5 ptat_gate5 ptat4 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_follower5 VDD ptat_gate5 ptat5 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=40
XMptat_sink5 ptat5 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMptat_source6 ptat_gate6 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_diode6 ptat_gate6 ptat_gate6 ptat5 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_follower6 VDD ptat_gate6 ptat6 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=40
XMptat_sink6 ptat6 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMptat_source7 ptat_gate7 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_diode7 ptat_gate7 ptat_gate7 ptat6 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_follower7 VDD ptat_gate7 ptat7 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=40
XMptat_sink7 ptat7 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMptat_source8 ptat_gate8 pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_diode8 ptat_gate8 ptat_gate8 ptat7 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMptat_follower8 VDD ptat_gate8 ptat8 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=40
XMptat_sink8 ptat8 nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold the PTAT top low at power-up, so the shunt clamps early until the stack has settled
XChold ptat8 VSS cap_cmim w=10u l=10u
* input: one PMOS threshold over the PTAT top, so VDD trips near 1.25 V
* wide, so it stays near weak inversion up to the clamp current
XMinput drive ptat8 VDD VDD sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* dead zone: the first 8 bias units of input current never reach the shunt
* eight bias units
XMdead_zone drive nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8

* shunt, a 1:1000 mirror of the drive diode
* shunt unit
XMdrive_diode drive drive VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* release: 50 kohm empties the 1 pF shunt gate in tens of ns once the input stops
XRrelease drive VSS VSS rppd w=0.5u l=96u
* 500 um in all: a few mA at 1.32 V
XMshunt VDD drive VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1000

* wire loads
Cwire_pbias pbias VSS 2f
Cwire_nbias nbias VSS 2f
Cwire_ptat8 ptat8 VSS 2f
Cwire_drive drive VSS 20f

.ends
