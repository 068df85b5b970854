* Behavioural bias_gen with the ports of the transistor block

.subckt bias_gen iref vbn vcc vdd vss
riref iref vss 6k
rvbn vbn vss 1k
.ends bias_gen
