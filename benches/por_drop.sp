* Power-on reset after a 10 us drop with slow edges

.include circuits/por.spice

.param edge = {edge_us * 1u}

* 100 us ramp to 1.0 V, then from 150 us a fall to 0.4 V, 10 us there and a return, each edge taking edge_us
Vsupply supply 0 pwl(0 0 100u 1.0 150u 1.0 {150u + edge} 0.4 {160u + edge} 0.4 {160u + 2 * edge} 1.0 230u 1.0)
Rsupply supply vdd 1k
Csupply vdd 0 10p

* reset with its kit buffer load on the same supply
Xreset vdd 0 rst_n por
Xload rst_buffered rst_n vdd 0 sg13g2_buf_1

* RST_N against half the supply
Brelease released 0 V = v(rst_n) - 0.5 * v(vdd)

.control
set num_threads=1
save v(supply) v(vdd) v(rst_n) v(released)
* 5 ns steps: the trigger flips in about 20 ns, and 50 ns trapezoidal steps across it stalled ngspice
tran 10n 230u 0 5n

* released on the ramp before the drop
meas tran live_t when v(vdd)=0.3 rise=1
meas tran release_t when v(released)=0 rise=1 from=$&live_t to=150u

* asserted again from the start of the return
meas tran return_t when v(supply)=0.41 rise=1 from=150u
meas tran after_drop min v(released) from=$&return_t to=230u
meas tran end_level find v(released) at=229u

* counted only where the reset released before the drop and is released again at the end
let reasserted = (after_drop lt -0.25) & (release_t lt return_t) & (end_level gt 0)
print reasserted
.endc
.end
