* Behavioural cml_clkbuf with the ports of the transistor block

.subckt cml_clkbuf ip in op on vcc vss vbn
ein din 0 ip in 1
ain [din] [l] to_logic_pair
anot l lb gate_not
aout [l lb] [op on] to_cml_clock
.ends cml_clkbuf
