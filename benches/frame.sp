* Frame decode and reply at -12 dBm

.include benches/antenna.spice
.include benches/controller.spice
.include circuits/frontend.spice

* 101 frame after 24 clocks of carrier
* The frame starts at 17 us, at least 24 clocks after reset release at every corner.
.param frame_dbm = -12
.param amplitude = {2*sqrt(2*10**((frame_dbm-30)/10)*antenna_ohm)}
.param start = 17u
.param edge = 20n
Venvelope env 0 pwl(0 1
+ {start} 1 {start+edge} 0 {start+3u} 0 {start+3u+edge} 1
+ {start+11u} 1 {start+11u+edge} 0 {start+14u} 0 {start+14u+edge} 1
+ {start+22u} 1 {start+22u+edge} 0 {start+25u} 0 {start+25u+edge} 1
+ {start+29u} 1 {start+29u+edge} 0 {start+32u} 0 {start+32u+edge} 1
+ {start+40u} 1 {start+40u+edge} 0 {start+43u} 0 {start+43u+edge} 1)
Xantenna port rfp rfn env antenna amplitude={amplitude}
Xfrontend rfp rfn vdd 0 clk inhibit mod rx rst_n frontend
Xcontroller clk rst_n rx inhibit mod vdd 0 controller

* 2 uA load
Rload vdd 0 500k

* clock through a kit inverter
Vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 258.4n 520.8n)
Rclock clock_source clock_in 1k
Xclock clk clock_in vdd 0 sg13g2_inv_1

* storage capacitor charged, everything else from 0 V
.ic v(vdd)=1.0

.control
set num_threads=1
set filetype=binary
save v(vdd) v(rst_n) v(rx) v(mod) v(inhibit) v(env) v(port) v(rfn) v(xantenna.open)
tran 50p 78u 0 50p uic
write frame.raw v(vdd) v(rst_n) v(rx) v(mod) v(inhibit) v(env) v(port) v(rfn) v(xantenna.open)
.endc
.end
