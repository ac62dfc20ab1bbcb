* One 3 us carrier interrupt

.include benches/antenna.spice
.include circuits/frontend.spice

* carrier from 0, a 3 us interrupt at 4.5 us, back at 7.5 us, end two clocks later
.param amplitude = {2*sqrt(2*10**((pin_dbm-30)/10)*antenna_ohm)}
Venvelope env 0 pwl(0 1 4.5u 1 4.51u 0 7.5u 0 7.51u 1)
Xantenna port rfp rfn env antenna amplitude={amplitude}
Xfrontend rfp rfn vdd 0 clk inhibit mod rx frontend_without_reset

* 2 uA load
Rload vdd 0 500k

* clock through a kit inverter
Vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 258.4n 520.8n)
Rclock clock_source clock_in 1k
Xclock clk clock_in vdd 0 sg13g2_inv_1

* controller outputs held low through kit buffers
Vlow low_source 0 0
Rlow low_source low_in 1k
Xinhibit inhibit low_in vdd 0 sg13g2_buf_1
Xmod mod low_in vdd 0 sg13g2_buf_1

* storage capacitor charged; the slicer's reference starts from 0 V
.ic v(vdd)=1.0 v(xfrontend.xslicer.ref)=0

.control
set num_threads=1
set filetype=binary
save v(env) v(rx) v(vdd) v(xfrontend.xslicer.env) v(xfrontend.xslicer.ref)
tran 50p 8.55u 0 50p
write gap.raw v(env) v(rx) v(vdd) v(xfrontend.xslicer.env) v(xfrontend.xslicer.ref)
.endc
.end
