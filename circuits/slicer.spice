* Data slicer

.subckt slicer RFP RFN CLK INHIBIT RX VDD VSS

* envelope detector
* coupling capacitor well above the inner node's own 2 fF, so RFP sees about 2 fF in series; bottom plate inside
XCcouple RFP clamp cap_cmim w=2.3u l=2.3u
* clamp diode holds the coupled node's lowest point near VSS
XMclamp VSS VSS clamp VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
* series diode charges the envelope on each positive peak
XMdetect clamp clamp env VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XCenvelope env VSS cap_cmim w=2.6u l=2.6u

* half-envelope divider, two equal resistors that also decay the envelope
* 0.75 Mohm each: exact half at every corner, decay about 150 ns with the resistors' own 130 fF
XRupper env mid VSS rppd w=0.5u l=1442u
XRlower mid VSS VSS rppd w=0.5u l=1442u

* reference, one packet per clock from the divider
* sample the divider while CLK is low, share with the reference while CLK is high
* ratio about 10: the reference settles in about 20 clocks and keeps about 55% through a 3 us interrupt,
* set by capacitor and resistor ratios alone, so it holds alike at every corner and follows a power step
XMsample mid phaseb packet VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
* packet capacitor, 4.3 fF
XCpacket packet VSS cap_cmim w=1.7u l=1.7u
XMshare packet CLK ref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
* reference capacitor, 41 fF
XCreference ref VSS cap_cmim w=5.2u l=5.2u

* clock inverter, minimum size, phases the packet so sample and share never overlap
XMphasep phaseb CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMphasen phaseb CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
* reset timing: clockb is phaseb through about 2 ns of RC, so it falls about 1.5 ns after CLK rises
XRdelay phaseb clockb VSS rppd w=0.5u l=192u
XCclockb clockb VSS cap_cmim w=2.5u l=2.5u

* latched comparator, PMOS input for an input range near VSS
* no tail: the latch holds its decision between clocks without static current
* inputs at 0.3/0.5 um: little kickback, a few uA during the decision, well below the reset stack
XMinputp sidep ref VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMinputn siden env VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
* cross-coupled pairs, minimum size; the lower input draws more, so env above ref drives high up
XMcrossp high low sidep VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMcrossn low high siden VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMlatchp high low VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMlatchn low high VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
* reset both latch nodes to VSS while CLK is high and clockb not yet low
* 1 um stacks pull the latch nodes within about 30 mV of VSS against the inputs
XMresethigh1 high CLK resethigh VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMresethigh2 resethigh clockb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMresetlow1 low CLK resetlow VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMresetlow2 resetlow clockb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
* INHIBIT holds low at VSS, so every decision is a 1
XMinhibit low INHIBIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06

* output inverter, minimum size, keeps the filter's charge out of the decision
XMoutp drive low VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMoutn drive low VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
* balance the inverter's gate on the other latch node
Cbalance high VSS 0.5f
* output filter, about 9 ns, removes the reset pulse of about 2 ns
XRoutput drive RX VSS rppd w=0.5u l=384u
XCoutput RX VSS cap_cmim w=5u l=5u

* estimated wire loads and the coupling capacitor's bottom plate (7.1 aF/um2, 27.5 aF/um)
Cwire_rfp RFP VSS 1f
Cplate_clamp clamp VSS 0.3f
Cwire_env env VSS 0.5f
Cwire_ref ref VSS 0.5f
Cwire_high high VSS 0.5f
Cwire_low low VSS 0.5f
Cwire_rx RX VSS 1f

.ends
