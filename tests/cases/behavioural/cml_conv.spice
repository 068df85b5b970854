* Behavioural cml_conv with the ports of the transistor block

.subckt cml_conv a ab op on vcc vdd vss vbn
ain [a] [l] to_logic_cmos
anot l lb gate_not
aout [l lb] [op on] to_cml_high
.ends cml_conv
