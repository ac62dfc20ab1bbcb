* Cold start at -12 dBm

.include benches/antenna.spice
.include circuits/frontend.spice

* carrier on from cold
.param amplitude = {2*sqrt(2*10**((pin_dbm-30)/10)*antenna_ohm)}
Venvelope env 0 pwl(0 0 10n 1)
Xantenna port rfp rfn env antenna amplitude={amplitude}
Xfrontend rfp rfn vdd 0 clk inhibit mod rx rst_n frontend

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

.control
set num_threads=1
set filetype=binary
save v(vdd) v(rst_n)

* stop at reset release, 60 us at most
stop when v(rst_n) > 0.7
tran 50p 60u 0 50p
write startup.raw v(vdd) v(rst_n)
.endc
.end
