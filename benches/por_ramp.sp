* Power-on reset on a 100 us ramp and a 10 us drop

.include circuits/por.spice

* 100 us ramp to 1.0 V, drop to 0.4 V at 150 us for 10 us, back to 1.0 V
Vsupply supply 0 pwl(0 0 100u 1.0 150u 1.0 150.1u 0.4 160.1u 0.4 160.2u 1.0 200u 1.0)
Rsupply supply vdd 1k
Csupply vdd 0 10p

* reset with its kit buffer load on the same supply, its own current sensed
Vsense vdd reset_supply 0
Xreset reset_supply 0 rst_n por
Xload rst_buffered rst_n vdd 0 sg13g2_buf_1

* RST_N against half the supply
Brelease released 0 V = v(rst_n) - 0.5 * v(vdd)

.control
set num_threads=1
save v(vdd) v(rst_n) v(released) i(vsense)
* 5 ns steps: the trigger flips in about 20 ns, and 50 ns trapezoidal steps across it stalled ngspice
tran 10n 200u 0 5n

* release on the ramp
meas tran live_t when v(vdd)=0.3 rise=1
meas tran release_t when v(released)=0 rise=1 from=$&live_t to=150u
meas tran release_v find v(vdd) at=release_t

* asserted again once the supply is back at 1.0 V
meas tran after_drop min v(released) from=160.4u to=200u
let reasserted = after_drop lt -0.25
print reasserted

* power at 1.0 V once released
meas tran reset_current avg i(vsense) from=120u to=150u
let reset_nw = reset_current * 1e9
print reset_nw
.endc
.end
