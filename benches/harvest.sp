* Harvest at a held supply

.include benches/antenna.spice
.include circuits/frontend.spice

* carrier on at 10 ns with a 20 ns edge
.param amplitude = {2*sqrt(2*10**((pin_dbm-30)/10)*antenna_ohm)}
Venvelope env 0 pwl(0 0 10n 0 30n 1)
Xantenna port rfp rfn env antenna amplitude={amplitude}

* front end, its RF current sensed at RFP
Vsense_chip rfp rfp_chip 0
Xfrontend rfp_chip rfn vdd 0 clk inhibit mod rx rst_n frontend

* supply held at 1.0 V
Vhold vdd 0 1.0

* clock through a kit inverter on VDD
Vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 258.4n 520.8n)
Rclock clock_source clock_in 1k
Xclock clk clock_in vdd 0 sg13g2_inv_1

* controller inputs held low through kit buffers on VDD
Vinhibit inhibit_source 0 0
Rinhibit inhibit_source inhibit_in 1k
Xinhibit inhibit inhibit_in vdd 0 sg13g2_buf_1
Vmod mod_source 0 0
Rmod mod_source mod_in 1k
Xmod mod mod_in vdd 0 sg13g2_buf_1

* second limiter, reset and slicer, each on its own 1.0 V source
Vlimiter_supply limiter_vdd 0 1.0
Xlimiter_copy limiter_vdd 0 limiter
Vreset_supply reset_vdd 0 1.0
Xreset_copy reset_vdd 0 reset_copy por
Vslicer_supply slicer_vdd 0 1.0
Xslicer_copy rfp rfn clk inhibit rx_copy slicer_vdd 0 slicer

* start the lower stage near its settled level
.ic v(rfn)=0.5

.control
set num_threads=1
save v(xantenna.open) v(rfp) v(rfn) i(vsense_chip) i(vhold) i(vlimiter_supply) i(vreset_supply) i(vslicer_supply)
save v(xfrontend.xrectifier.switch_p) v(xfrontend.xrectifier.switch_n)
save @c.xfrontend.xrectifier.xccouple_p.c1[i] @c.xfrontend.xrectifier.xccouple_n.c1[i]

* keep the last 1.1 us, two clock periods after the pump has settled
tran 50p 2.2u 1.1u 50p

* write the vectors for measure/harvest.py
set wr_singlescale
set wr_vecnames
wrdata harvest.txt v(xantenna.open) v(rfp) v(rfn) i(vsense_chip) i(vhold) i(vlimiter_supply) i(vreset_supply) i(vslicer_supply) v(xfrontend.xrectifier.switch_p) v(xfrontend.xrectifier.switch_n) @c.xfrontend.xrectifier.xccouple_p.c1[i] @c.xfrontend.xrectifier.xccouple_n.c1[i]
.endc
.end
