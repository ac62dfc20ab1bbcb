* Data slicer

.subckt slicer RFP RFN CLK INHIBIT RX VDD VSS

* envelope detector
* coupling capacitor well above the inner node's own 2 fF, so RFP sees about 2 fF in series; bottom plate inside
XCcouple RFP clamp cap_cmim w=2.3u l=2.3u
* clamp diode holds the coupled node's lowest point near VSS
XMclamp VSS VSS clamp VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
* series diode charges the envelope on each positive peak
XMdetect clamp clamp env VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
* envelope capacitor, 10 fF, well above the comparator's 1 fF input so kickback stays small
XCenvelope env VSS cap_cmim w=2.6u l=2.6u
* decay leaker, about 1.5 Mohm in triode with a third of its channel on the envelope, decays in about 100 ns
XMdecay env VDD VSS VSS sg13_lv_nmos w=0.15u l=60u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07

* half-envelope divider, wells on their own sources so both diodes match
* short diodes keep the sampling node settling within a clock at ss 0 C; at ff they compress the envelope
XMupper env mid mid env sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMlower mid VSS VSS mid sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
* sampling capacitor, 7 fF plus about 2 fF of wells and junctions
XCsample mid VSS cap_cmim w=2.2u l=2.2u

* reference transfer while CLK is low, ratio about 6 with the sampling node's own capacitance
* minimum size for the least charge injection onto the reference
XMtransfer mid transfer ref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
* reference capacitor, 41 fF, holds through a 3 us interrupt against the switch's leakage
XCreference ref VSS cap_cmim w=5.2u l=5.2u

* clock chain, minimum size inverters
* delay the comparator clock so the transfer switch is open during both kickback steps
XMclock1p clkb CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMclock1n clkb CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMclock2p clock2 clkb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMclock2n clock2 clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMclock3p compare clock2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMclock3n compare clock2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMclock4p clock4 compare VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMclock4n clock4 compare VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07

* latched comparator, PMOS input for an input range near VSS
* tail sized for a decision within a few ns at ss 0 C
XMtail tail compare VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
* input pair sized for about 8 mV offset sigma with little kickback
XMinputp sidep env tail VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XMinputn siden ref tail VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
* cross-coupled pairs and reset switches at minimum size to keep the switched charge low
XMcrossp reset outset sidep VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMcrossn outset reset siden VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMlatchp reset outset VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMlatchn outset reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMclearp sidep compare VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMclearn siden compare VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMclearr reset compare VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMclears outset compare VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07

* output latch, NOR pair holding data between clocks, minimum size
XMholdp1 hold1 reset VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMholdp2 data datab hold1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMholdn1 data reset VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMholdn2 data datab VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMholdp3 hold2 outset VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMholdp4 datab data hold2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMholdn3 datab outset VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMholdn4 datab data VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07

* output, forced to 1 by INHIBIT, minimum size NOR
XMforcep1 force1 data VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMforcep2 rxb INHIBIT force1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMforcen1 rxb data VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMforcen2 rxb INHIBIT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
* output inverter drives the controller's kit buffer
XMoutp RX rxb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
XMoutn RX rxb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06

* recovery timer, one charge packet per clock while data is low
* packet charges from datab, so nothing is drawn while data is high
* minimum-size packet switches
XMpacketin datab CLK packet VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
* packet capacitor, 2 fF
XCpacket packet VSS cap_cmim w=1.14u l=1.14u
XMpacketout packet clkb timer VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
* timer capacitor about 20 packets, so it trips after about 16 clocks at mid supply
XCtimer timer VSS cap_cmim w=5u l=5u
* minimum-size clear switch, the timer restarts on every clock with data high
XMtimerclear timer data VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
* long-L inverter limits crowbar current while the timer ramps
XMsensep timerb timer VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMsensen timerb timer VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
* minimum-size second inverter
XMdonep done timerb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMdonen done timerb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07

* transfer gate, CLK low while data is high or the timer has tripped
* opens one gate after CLK rises and closes only after the comparator has reset
* minimum-size NOR gates
XMenablep1 enable1 data VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMenablep2 enableb done enable1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06
XMenablen1 enableb data VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMenablen2 enableb done VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMgatep1 gate1 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-06 ps=1.58e-06
XMgatep2 gate2 clock4 gate1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-06 ps=1.58e-06
XMgatep3 transfer enableb gate2 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-06 ps=1.58e-06
XMgaten1 transfer CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMgaten2 transfer clock4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
XMgaten3 transfer enableb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07

* estimated wire loads and the coupling capacitor's bottom plate (7.1 aF/um2, 27.5 aF/um)
Cwire_rfp RFP VSS 1f
Cplate_clamp clamp VSS 0.3f
Cwire_env env VSS 0.5f
Cwire_mid mid VSS 0.5f
Cwire_ref ref VSS 0.5f
Cwire_rx RX VSS 1f

.ends
