* Antenna and matching inductor

* Folded dipole as a 300 ohm source of amplitude 2*sqrt(2*PAV*300), gated by ENV (1 = carrier on).
* The series inductor resonates with the chip's input capacitance; its loss is set by Q = 30.
.param antenna_ohm = 300
.param match_l = 56n
.param match_q = 30
.param match_r = {2*3.14159265*2.45e9*match_l/match_q}

.subckt antenna PORT RFP RFN ENV amplitude=0.389
Bsource open RFN V = {amplitude}*v(ENV)*sin(2*3.14159265*2.45e9*time)
Rsource open PORT {antenna_ohm}
Lmatch PORT coil {match_l}
Rmatch coil RFP {match_r}
.ends
