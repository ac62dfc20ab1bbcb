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

* reset released at 2 us
Vreset reset_source 0 pwl(0 0 2u 0 2.01u {vdd})
Rreset reset_source reset_in 1k
Xreset rst_n reset_in vdd 0 sg13g2_buf_1

* RX of a 101 frame: 30 us idle, five 3 us interrupts, carrier back at 73 us
Vrx rx_source 0 pwl(0 {vdd} 30u {vdd} 30.01u 0 33u 0 33.01u {vdd} 41u {vdd} 41.01u 0 44u 0 44.01u {vdd}
+ 52u {vdd} 52.01u 0 55u 0 55.01u {vdd} 59u {vdd} 59.01u 0 62u 0 62.01u {vdd} 70u {vdd} 70.01u 0 73u 0
+ 73.01u {vdd})
Rrx rx_source rx_in 1k
Xrx rx rx_in vdd 0 sg13g2_buf_1

Xcontroller clk rst_n rx inhibit mod vdd 0 controller

.control
set num_threads=1
save v(inhibit) v(mod) i(Vsupply)
tran 1n 95u
meas tran inhibit_rise when v(inhibit)=0.5 rise=1
meas tran inhibit_fall when v(inhibit)=0.5 fall=1
meas tran mod_first when v(mod)=0.5 rise=1
meas tran mod_fourth when v(mod)=0.5 rise=4
meas tran supply_ua avg i(Vsupply) from=5u to=25u
let reply_delay_ns = (inhibit_rise - 73u) * 1e9
let reply_us = (inhibit_fall - inhibit_rise) * 1e6
let mod_span_us = (mod_fourth - mod_first) * 1e6
let supply_nw = -supply_ua * 1e9 * 1.0
echo "reply_delay_ns = $&reply_delay_ns"
echo "reply_us = $&reply_us"
echo "mod_span_us = $&mod_span_us"
echo "clock_load_nw = $&supply_nw"
.endc
.end
