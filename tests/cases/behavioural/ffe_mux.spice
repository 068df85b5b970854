* Behavioural ffe_mux with the ports of the transistor block

.subckt ffe_mux ep en op on ckp ckn prep pren mainp mainn postp postn vcc vss vbn
ee de 0 ep en 1
eo do 0 op on 1
ec dc 0 ckp ckn 1
ain [de do dc] [e o c] to_logic_pair
ae1 e c null null e1 e1b flop
ao1 o c null null o1 o1b flop
ae2 e1 c null null e2 e2b flop
ao2 o1 c null null o2 o2b flop
xpre e1 o1 c pre select2
xmain o2 e1 c main select2
xpost e2 o2 c post select2
anotpre pre preb gate_not
anotmain main mainb gate_not
anotpost post postb gate_not
aout [pre preb main mainb post postb] [prep pren mainp mainn postp postn] to_cml_high
.ends ffe_mux
