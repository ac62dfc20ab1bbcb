* Controller for frame decks

* The model is built by `make all` into build/cosim/tag_logic.so. Under signoff, $ROOT is the project root;
* for a plain ngspice run from the project root, replace $ROOT with the path first.
.model tag_model d_cosim simulation="$ROOT/build/cosim/tag_logic.so"
.model controller_adc adc_bridge in_low=0.4 in_high=0.6
.model controller_dac dac_bridge out_low=0 out_high=1.0
.model controller_not d_inverter rise_delay=1n fall_delay=1n

.subckt controller CLK RST_N RX INHIBIT MOD VDD VSS

* input inverters on the harvested supply
* Use kit inverters, not buffers, and undo the inversion in the digital domain: every transistor here is
* evaluated at each RF step of the frame run.
Xclock_inverter clock_inverted CLK VDD VSS sg13g2_inv_1
Xreset_inverter reset_inverted RST_N VDD VSS sg13g2_inv_1
Xrx_inverter rx_inverted RX VDD VSS sg13g2_inv_1

* bridges and the Verilator model, inputs {clk, rst_n, rx} and outputs {inhibit, mod}
Ainputs [clock_inverted reset_inverted rx_inverted] [clock_low reset_low rx_low] controller_adc
Aclock_not clock_low clock_digital controller_not
Areset_not reset_low reset_digital controller_not
Arx_not rx_low rx_digital controller_not
Alogic [clock_digital reset_digital rx_digital] [inhibit_digital mod_digital] tag_model
Ainhibit_not inhibit_digital inhibit_low controller_not
Amod_not mod_digital mod_low controller_not
Aoutputs [inhibit_low mod_low] [inhibit_bridge mod_bridge] controller_dac

* output inverters drive the slicer and the backscatter switch
Rinhibit inhibit_bridge inhibit_in 1k
Rmod mod_bridge mod_in 1k
Xinhibit_inverter INHIBIT inhibit_in VDD VSS sg13g2_inv_1
Xmod_inverter MOD mod_in VDD VSS sg13g2_inv_1

* clock load of the synthesised controller
* The model draws nothing from VDD. Synthesis gives 19 sg13g2_dfrbpq_1, each about 13 fF of switched
* capacitance at 1.92 MHz (simulated at tt). One kit inverter into 338 fF, 26 flip-flops' worth, stands for
* them and their clock buffers and draws about 0.70 uA at 1.0 V. Transistor-level flip-flops made a frame
* run about 50 times slower.
Xclock_load clock_load clock_inverted VDD VSS sg13g2_inv_4
XCclock_load clock_load VSS cap_cmim w=15u l=15u

.ends
