* Supply limiter

.subckt limiter VDD VSS

* sense string: three PMOS diodes from VDD, each in its own well
* 1 um square units: weak inversion at the few nA the sink allows
XMdiode_upper stack_upper stack_upper VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdiode_middle stack_lower stack_lower stack_upper stack_upper sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdiode_lower reference reference stack_lower stack_lower sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Keep the sink no longer: its gate capacitance to VDD lifts the reference during a fast start.
* about 35 nA at 1.0 V, most of the idle current
XMsink reference VDD VSS VSS sg13_lv_nmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gain stage: the reference lifts the input above its threshold near 1.2 V
* 3:1 sets the clamp knee at about 1.23 V at tt
XMinput drive reference VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 1 Mohm pull-up empties the shunt gate in about 0.2 us
XRpull VDD drive VSS rppd w=0.5u l=1900u

* shunt
* 40 um in 20 fingers: 0.5 mA at 0.6 V below VDD on its gate
XMshunt VSS drive VDD VDD sg13_lv_pmos w=40u l=0.13u ng=20 as=7.5p ad=6.8p ps=15u pd=13.6u

* wire loads
Cwire_reference reference VSS 2f
Cwire_drive drive VSS 3f

.ends
