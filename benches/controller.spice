* Controller for frame decks

* The model is built by `make all` into build/cosim/tag_logic.so. Under signoff, $ROOT is the project root;
* for a plain ngspice run from the project root, replace $ROOT with the path first.
.model tag_model d_cosim simulation="$ROOT/build/cosim/tag_logic.so"
.model controller_adc adc_bridge in_low=0.4 in_high=0.6
.model controller_dac dac_bridge out_low=0 out_high=1.0

.subckt controller CLK RST_N RX INHIBIT MOD VDD VSS

* input buffers on the harvested supply
Xclock_buffer clock_buffered CLK VDD VSS sg13g2_buf_1
Xreset_buffer reset_buffered RST_N VDD VSS sg13g2_buf_1
Xrx_buffer rx_buffered RX VDD VSS sg13g2_buf_1

* bridges and the Verilator model, inputs {clk, rst_n, rx} and outputs {inhibit, mod}
Ainputs [clock_buffered reset_buffered rx_buffered] [clock_digital reset_digital rx_digital] controller_adc
Alogic [clock_digital reset_digital rx_digital] [inhibit_digital mod_digital] tag_model
Aoutputs [inhibit_digital mod_digital] [inhibit_bridge mod_bridge] controller_dac

* output buffers drive the slicer and the backscatter switch
Rinhibit inhibit_bridge inhibit_in 1k
Rmod mod_bridge mod_in 1k
Xinhibit_buffer INHIBIT inhibit_in VDD VSS sg13g2_buf_1
Xmod_buffer MOD mod_in VDD VSS sg13g2_buf_1

* clock load of the synthesised controller
* The model draws nothing from VDD. A Yosys synthesis gives 26 sg13g2_dfrbpq_1, each 13 fF of switched
* capacitance at 1.92 MHz (25 nA at 1.0 V, simulated at tt). One kit inverter into 338 fF stands for all 26:
* 26 transistor-level flip-flops made a frame run about 50 times slower.
Xclock_load clock_load clock_buffered VDD VSS sg13g2_inv_4
XCclock_load clock_load VSS cap_cmim w=15u l=15u

.ends
