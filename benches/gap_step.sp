* Carrier step from +5 to -12 dBm

.include benches/antenna.spice
.include circuits/frontend.spice

* +5 dBm for 6 us, long enough for the reference to settle near half the strong envelope,
* then the envelope drops to the -12 dBm amplitude (17 dB lower)
.param strong_dbm = 5
.param weak_dbm = -12
.param amplitude = {2*sqrt(2*10**((strong_dbm-30)/10)*antenna_ohm)}
.param weak_ratio = {10**((weak_dbm-strong_dbm)/20)}
Venvelope env 0 pwl(0 1 6u 1 6.01u {weak_ratio})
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

* observer for the stop condition, RX from 1.5 us after the step, by when the step has driven it low; it loads nothing
Bwatch watch 0 V = time > 7.5u ? v(rx)/v(vdd) : 0

* storage capacitor charged; the slicer's reference starts from 0 V
.ic v(vdd)=1.0 v(xfrontend.xslicer.ref)=0

.control
set num_threads=1
set filetype=binary
save v(env) v(rx) v(vdd) v(watch) v(xfrontend.xslicer.env) v(xfrontend.xslicer.ref)

* stop once RX is high again after the step, 24 us at most
stop when v(watch) > 0.8
tran 50p 24u 0 50p
write gap_step.raw v(env) v(rx) v(vdd) v(xfrontend.xslicer.env) v(xfrontend.xslicer.ref)
.endc
.end
