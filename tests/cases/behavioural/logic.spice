* Digital models and 2:1 stages shared by the behavioural blocks

.model to_logic_cmos adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model to_logic_pair adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model to_cmos dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.model to_cml_high dac_bridge(out_low=2.2 out_high=2.5 out_undef=2.35 t_rise=15p t_fall=15p)
.model to_cml_clock dac_bridge(out_low=1.3 out_high=1.6 out_undef=1.45 t_rise=15p t_fall=15p)
.model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=15p t_fall=15p)
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model latch d_dlatch(data_delay=5p enable_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model gate_and d_and(rise_delay=2p fall_delay=2p)
.model gate_or d_or(rise_delay=2p fall_delay=2p)
.model gate_not d_inverter(rise_delay=2p fall_delay=2p)

* 2:1 stage on digital nodes
.subckt stage2 first second ck out
aa first ck null null a_q a_qb flop
ab second ck null null b_q b_qb flop
ackn ck ckn gate_not
abl b_q ckn null null b_l b_lb latch
asa [a_q ckn] sel_a gate_and
asb [b_l ck] sel_b gate_and
aor [sel_a sel_b] out gate_or
.ends stage2

* tap selectors are 2:1 stages without their own flip-flops
.subckt select2 first second ck out
ackn ck ckn gate_not
al second ckn null null s_l s_lb latch
asa [first ckn] sel_a gate_and
asb [s_l ck] sel_b gate_and
aor [sel_a sel_b] out gate_or
.ends select2
