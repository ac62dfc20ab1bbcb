* Frame decode and reply at -12 dBm

.include benches/antenna.spice
.include benches/controller.spice
.include circuits/frontend.spice

* 101 frame: start bit 1, address 1 0 1, closing interrupt
* Start 13 us in: at the slow corner RX first settles high 2.9 us in, and the decoder arms 16 samples later.
.param frame_dbm = -12
.param amplitude = {2*sqrt(2*10**((frame_dbm-30)/10)*antenna_ohm)}
.param start = 13u
.param edge = 20n
.param gap = 3u
.param zero = 1.5u
.param one = 5u
.param bit1 = {start}
.param bit2 = {bit1+gap+one}
.param bit3 = {bit2+gap+one}
.param bit4 = {bit3+gap+zero}
.param close = {bit4+gap+one}
Venvelope env 0 pwl(0 1
+ {bit1} 1 {bit1+edge} 0 {bit1+gap} 0 {bit1+gap+edge} 1
+ {bit2} 1 {bit2+edge} 0 {bit2+gap} 0 {bit2+gap+edge} 1
+ {bit3} 1 {bit3+edge} 0 {bit3+gap} 0 {bit3+gap+edge} 1
+ {bit4} 1 {bit4+edge} 0 {bit4+gap} 0 {bit4+gap+edge} 1
+ {close} 1 {close+edge} 0 {close+gap} 0 {close+gap+edge} 1)
Xantenna port rfp rfn env antenna amplitude={amplitude}
Xfrontend rfp rfn vdd 0 clk inhibit mod rx rst_n frontend
Xcontroller clk rst_n rx inhibit mod vdd 0 controller

* 2 uA load
Rload vdd 0 500k

* clock through a kit inverter
Vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 258.4n 520.8n)
Rclock clock_source clock_in 1k
Xclock clk clock_in vdd 0 sg13g2_inv_1

* Start from an operating point with the supply held at 1.0 V and the reset's delay node empty.
* Keep the operating point in the tran: .ic then holds these nodes only while it is solved, so every other
* node, the storage cells' inner plates among them, starts consistent with a charged supply.
.ic v(vdd)=1.0 v(xfrontend.xreset.delay)=0

* stop once the last reply edge has come at the latest: 0.3 us of rising delay, then up to 13 clocks
* (latch, controller sample, reply start, ten reply clocks to the last MOD fall)
.csparam stop = {close+gap+7.1u}

.control
set num_threads=1
set filetype=binary
set xtrtol=7
save v(vdd) v(rst_n) v(rx) v(mod) v(inhibit) v(env) v(port) v(rfn) v(xantenna.open)
tran 50p $&stop 0 50p
write frame.raw v(vdd) v(rst_n) v(rx) v(mod) v(inhibit) v(env) v(port) v(rfn) v(xantenna.open)
.endc
.end
