* Rectifier core at a held supply

.include benches/antenna.spice

* carrier on at 10 ns with a 20 ns edge
.param amplitude = {2*sqrt(2*10**((pin_dbm-30)/10)*antenna_ohm)}
Venvelope env 0 pwl(0 0 10n 0 30n 1)
Xantenna port rfp rfn env antenna amplitude={amplitude}

* core alone, its RF current sensed at RFP, pad estimates on the chip side
Vsense_chip rfp rfp_chip 0
Cpad_rfp rfp_chip 0 30f
Cpad_rfn rfn 0 30f
Xcore rfp_chip rfn vdd 0 mod clamp rectifier_core

* supply held at 1.0 V
Vhold vdd 0 1.0

* switch and overload gates held low through kit buffers on the held supply
Vmod mod_source 0 0
Rmod mod_source mod_in 1k
Xmod mod mod_in vdd 0 sg13g2_buf_1
Vclamp clamp_source 0 0
Rclamp clamp_source clamp_in 1k
Xclamp clamp clamp_in vdd 0 sg13g2_buf_1

* start the lower stage near its settled level
.ic v(rfn)=0.5

.control
set num_threads=1
save v(xantenna.open) v(rfp) v(rfn) i(vsense_chip) i(vhold)

* Use a 6.25 ps step: off the input resonance the current follows the step's frequency warp. At tt with
* 66 nH the extracted core read 9.41 uA at 25 ps and 9.97 at 12.5 ps (4 us runs), 10.09 at 6.25 ps and
* 10.12 at 3.125 ps (3 us runs, as here). The pump settles within 1 us; the last microsecond is kept.
tran 6.25p 3u 2u 6.25p

* write the vectors for measure/core_dc.py
set wr_singlescale
set wr_vecnames
wrdata core_dc.txt v(xantenna.open) v(rfp) v(rfn) i(vsense_chip) i(vhold)
.endc
.end
