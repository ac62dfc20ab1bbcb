* Power-on reset on a 1 us ramp

.include circuits/por.spice

* 1 us ramp to 1.0 V from 1 us
Vsupply supply 0 pwl(0 0 1u 0 2u 1.0)
Rsupply supply vdd 1k
Csupply vdd 0 10p

* reset with its kit buffer load on the same supply
Xreset vdd 0 rst_n por
Xload rst_buffered rst_n vdd 0 sg13g2_buf_1

* RST_N against half the supply
Brelease released 0 V = v(rst_n) - 0.5 * v(vdd)

.control
set num_threads=1
save v(vdd) v(rst_n) v(released)
* 5 ns steps: the trigger flips in about 20 ns, and 10 ns steps across it stalled ngspice
tran 1n 20u 0 5n

* release after the supply reaches 1.0 V at 2 us
meas tran supply_t when v(vdd)=0.999 rise=1
meas tran live_t when v(vdd)=0.3 rise=1
meas tran release_t when v(released)=0 rise=1 from=$&live_t
let release_us = (release_t - supply_t) * 1e6
print release_us
.endc
.end
