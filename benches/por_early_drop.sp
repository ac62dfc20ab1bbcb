* Power-on reset after a drop soon after release

.include circuits/por.spice

* 1 us ramp to 1.0 V from 1 us; 10 us after reaching 1.0 V a 1 us fall to 0.4 V, 10 us there, 1 us return
Vsupply supply 0 pwl(0 0 1u 0 2u 1.0 12u 1.0 13u 0.4 23u 0.4 24u 1.0 40u 1.0)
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
* 5 ns steps: the trigger flips in about 20 ns, and 10 ns steps across it stalled ngspice
tran 1n 40u 0 5n

* released before the fall
meas tran live_t when v(vdd)=0.3 rise=1
meas tran release_t when v(released)=0 rise=1 from=$&live_t to=12u

* asserted again from the start of the return
meas tran return_t when v(supply)=0.41 rise=1 from=13u
meas tran after_drop min v(released) from=$&return_t to=40u
meas tran end_level find v(released) at=39.9u

* counted only where the reset released before the fall and is released again at the end
let reasserted = (after_drop lt -0.25) & (release_t lt return_t) & (end_level gt 0)
print reasserted
.endc
.end
