* Harvest at a held supply

.include benches/antenna.spice
.include circuits/frontend.spice

* carrier on at 10 ns with a 20 ns edge
.param amplitude = {2*sqrt(2*10**((pin_dbm-30)/10)*antenna_ohm)}
Venvelope env 0 pwl(0 0 10n 0 30n 1)
Xantenna port rfp rfn env antenna amplitude={amplitude}

* front end as blocks, each supply block on its own 1.0 V source so its current is measured alone
* The storage capacitor is left out: the supply is held.
Vsense_chip rfp rfp_chip 0
* overload gate on the limiter's CLAMP, as in the front end
Xrectifier rfp_chip rfn vdd 0 mod clamp rectifier_core
Xpads rfp_chip rfn 0 input_pads
Vlimiter_supply limiter_vdd 0 1.0
Xlimiter limiter_vdd 0 clamp limiter
Vreset_supply reset_vdd 0 1.0
Xreset reset_vdd 0 rst_n por
Vslicer_supply slicer_vdd 0 1.0
Xslicer rfp_chip rfn clk inhibit rx slicer_vdd 0 slicer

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

* start the lower stage near its settled level
.ic v(rfn)=0.5

.control
set num_threads=1
save v(xantenna.open) v(rfp) v(rfn) i(vsense_chip) i(vhold) i(vlimiter_supply) i(vreset_supply) i(vslicer_supply)
save v(xrectifier.switch_p) v(xrectifier.switch_n)

* keep the last 1.1 us, two clock periods after the pump has settled
* Step at 12.5 ps: trapezoidal steps warp the frequency that the resonant input sees, and 25 ps read the
* current 2.3% low on the drawn core.
tran 12.5p 2.2u 1.1u 12.5p

* write the vectors for measure/harvest.py
set wr_singlescale
set wr_vecnames
wrdata harvest.txt v(xantenna.open) v(rfp) v(rfn) i(vsense_chip) i(vhold) i(vlimiter_supply) i(vreset_supply) i(vslicer_supply) v(xrectifier.switch_p) v(xrectifier.switch_n)
.endc
.end
