* Controller at logic level, one 101 frame

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include benches/controller.spice
.param vdd = 1.0
.temp 27

Vsupply vdd 0 {vdd}

* clock through a kit inverter
Vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 258.4n 520.8n)
Rclock clock_source clock_in 1k
Xclock clk clock_in vdd 0 sg13g2_inv_1

* reset released at 1 us
Vreset reset_source 0 pwl(0 0 1u 0 1.01u {vdd})
Rreset reset_source reset_in 1k
Xreset rst_n reset_in vdd 0 sg13g2_buf_1

* RX of a 101 frame: carrier from 0 to 12 us (21 samples to arm), five 3 us interrupts around 5.0, 5.0,
* 1.5 and 5.0 us of carrier (start bit 1, then 1, 0, 1), carrier back at 43.5 us
Vrx rx_source 0 pwl(0 {vdd} 12u {vdd} 12.01u 0 15u 0 15.01u {vdd} 20u {vdd} 20.01u 0 23u 0 23.01u {vdd}
+ 28u {vdd} 28.01u 0 31u 0 31.01u {vdd} 32.5u {vdd} 32.51u 0 35.5u 0 35.51u {vdd} 40.5u {vdd} 40.51u 0
+ 43.5u 0 43.51u {vdd})
Rrx rx_source rx_in 1k
Xrx rx rx_in vdd 0 sg13g2_buf_1

Xcontroller clk rst_n rx inhibit mod vdd 0 controller

.control
set num_threads=1
* XSPICE devices lower trtol to 1 unless xtrtol is set
set xtrtol=7
save v(inhibit) v(mod) i(Vsupply)
tran 1n 56u
meas tran inhibit_rise when v(inhibit)=0.5 rise=1
meas tran inhibit_fall when v(inhibit)=0.5 fall=1
meas tran mod_first when v(mod)=0.5 rise=1
meas tran mod_last when v(mod)=0.5 rise=2
meas tran supply_a avg i(Vsupply) from=3u to=11u
let reply_delay_ns = (inhibit_rise - 43.5u) * 1e9
let reply_us = (inhibit_fall - inhibit_rise) * 1e6
let mod_span_us = (mod_last - mod_first) * 1e6
let clock_load_nw = -supply_a * 1e9 * 1.0
echo "reply_delay_ns = $&reply_delay_ns"
echo "reply_us = $&reply_us"
echo "mod_span_us = $&mod_span_us"
echo "clock_load_nw = $&clock_load_nw"
.endc
.end
