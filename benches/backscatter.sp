* Backscatter at a held supply

.include benches/antenna.spice
.include circuits/frontend.spice

* carrier on at 10 ns with a 20 ns edge
.param amplitude = {2*sqrt(2*10**((pin_dbm-30)/10)*antenna_ohm)}
Venvelope env 0 pwl(0 0 10n 0 30n 1)
Xantenna port rfp rfn env antenna amplitude={amplitude}

* front end without its reset, its RF current sensed at RFP
Vsense_chip rfp rfp_chip 0
Xfrontend rfp_chip rfn vdd 0 clk inhibit mod rx frontend_without_reset

* supply held at 1.0 V
Vhold vdd 0 1.0

* clock through a kit inverter on VDD
Vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 258.4n 520.8n)
Rclock clock_source clock_in 1k
Xclock clk clock_in vdd 0 sg13g2_inv_1

* inhibit held low, switch closed at 2.2 us, both through kit buffers on VDD
Vinhibit inhibit_source 0 0
Rinhibit inhibit_source inhibit_in 1k
Xinhibit inhibit inhibit_in vdd 0 sg13g2_buf_1
Vmod mod_source 0 pwl(0 0 2.2u 0 2.202u {vdd})
Rmod mod_source mod_in 1k
Xmod mod mod_in vdd 0 sg13g2_buf_1

* start the lower stage near its settled level
.ic v(rfn)=0.5

.control
set num_threads=1
save v(xantenna.open) v(port) v(rfp) v(rfn) i(vsense_chip) i(vhold)
save v(xfrontend.xrectifier.switch_p) v(xfrontend.xrectifier.switch_n)

* keep the last two clock periods of the open state and 1.3 us of the closed one
* Step at 12.5 ps: trapezoidal steps warp the frequency that the resonant input sees.
tran 12.5p 4u 1.1u 12.5p

* write the vectors for measure/backscatter.py
set wr_singlescale
set wr_vecnames
wrdata backscatter.txt v(xantenna.open) v(port) v(rfp) v(rfn) i(vsense_chip) i(vhold) v(xfrontend.xrectifier.switch_p) v(xfrontend.xrectifier.switch_n)
.endc
.end
