* Limiter at +5 dBm from cold, then a load step

.include benches/antenna.spice
.include circuits/frontend.spice

* carrier switched on from cold within 10 ns
.param amplitude = {2*sqrt(2*10**((pin_dbm-30)/10)*antenna_ohm)}
Venvelope env 0 pwl(0 0 5n 0 15n 1)
Xantenna port rfp rfn env antenna amplitude={amplitude}
Xfrontend rfp rfn vdd 0 clk inhibit mod rx frontend_without_reset

* free supply, 0 to 200 uA load step at 3 us with a 10 ns edge
* The step waits until the limiter has held the supply for about 1 us.
Vload_sense vdd load 0
Iload load 0 pwl(0 0 3u 0 3.01u 200u)

* clock through a kit inverter on VDD
Vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 258.4n 520.8n)
Rclock clock_source clock_in 1k
Xclock clk clock_in vdd 0 sg13g2_inv_1

* controller inputs held low through kit buffers on VDD
Vlow low_source 0 0
Rlow low_source low_in 1k
Xinhibit inhibit low_in vdd 0 sg13g2_buf_1
Xmod mod low_in vdd 0 sg13g2_buf_1

.control
set num_threads=1
set filetype=binary

* supply, load and the nodes of every device whose stress measure/limit.py takes
save v(vdd) i(vload_sense) v(rfn) v(mod)
save v(xfrontend.xrectifier.pump_low) v(xfrontend.xrectifier.pump_high)
save v(xfrontend.xrectifier.switch_p) v(xfrontend.xrectifier.switch_n) v(xfrontend.clamp)
save v(xfrontend.xslicer.clamp) v(xfrontend.xslicer.env)
tran 50p 5.5u 0 50p

* highest supply over the whole run
meas tran vdd_max_v max v(vdd)

* vectors for measure/limit.py
write limit.raw v(vdd) i(vload_sense) v(rfn) v(mod) v(xfrontend.xrectifier.pump_low) v(xfrontend.xrectifier.pump_high) v(xfrontend.xrectifier.switch_p) v(xfrontend.xrectifier.switch_n) v(xfrontend.clamp) v(xfrontend.xslicer.clamp) v(xfrontend.xslicer.env)
.endc
.end
