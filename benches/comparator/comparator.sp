comparator bench, cal_path from one DC pad level, trimmed by the RTL search

* corner header, cells and cal_path, and the timeline written by txlane.comparator
.include comparator_includes.spice
.include comparator_timeline.spice
.include comparator_options.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Pad and replica at one level near the match, pulled apart by x = sdo - rep on two ramp pairs:
* untrimmed (trim 64 from reset) before the search, trimmed after it.
.param level={vcc - 0.93}
.param u1={untrimmed_start} u2={untrimmed_start + untrimmed_ramp} u3={untrimmed_start + 2*untrimmed_ramp}
.param t1={trimmed_start} t2={trimmed_start + trimmed_ramp} t3={trimmed_start + 2*trimmed_ramp}
vsdo sdo 0 pwl(0 {level - untrimmed_span/2} {u1} {level - untrimmed_span/2} {u2} {level + untrimmed_span/2}
+ {u3} {level - untrimmed_span/2} {u3 + 0.2u} {level} {t1 - trimmed_lead} {level} {t1} {level - trimmed_span/2}
+ {t2} {level + trimmed_span/2} {t3} {level - trimmed_span/2})
vrep rep 0 pwl(0 {level + untrimmed_span/2} {u1} {level + untrimmed_span/2} {u2} {level - untrimmed_span/2}
+ {u3} {level + untrimmed_span/2} {u3 + 0.2u} {level} {t1 - trimmed_lead} {level} {t1} {level + trimmed_span/2}
+ {t2} {level - trimmed_span/2} {t3} {level + trimmed_span/2})

xcal sdo rep clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal_short q vcc vdd 0 cal_path

* logic: word clock, comparator clock, synchroniser and trim_sar in Icarus
* Its outputs leave 1 ns after the Verilog event, which only shifts the bench's own clock and trim bits.
adut [q_digital] [clk_digital cal_short_digital trim6_digital trim5_digital trim4_digital trim3_digital
+ trim2_digital trim1_digital trim0_digital done_digital] logic
.model logic d_cosim simulation="ivlng" sim_args=["comparator_bench.vvp"] delay=1n

* bridges with their delays set, and logic outputs through 100 ohm with 100 ps edges
aq [q] [q_digital] to_logic
.model to_logic adc_bridge in_low={vdd/2 - 0.1} in_high={vdd/2 + 0.1} rise_delay=10p fall_delay=10p
aout [clk_digital cal_short_digital trim6_digital trim5_digital trim4_digital trim3_digital trim2_digital
+ trim1_digital trim0_digital done_digital] [clk_source cal_short_source trim6_source trim5_source trim4_source
+ trim3_source trim2_source trim1_source trim0_source done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
rclk clk_source clk 100
rcal_short cal_short_source cal_short 100
rtrim6 trim6_source trim6 100
rtrim5 trim5_source trim5 100
rtrim4 trim4_source trim4 100
rtrim3 trim3_source trim3 100
rtrim2 trim2_source trim2 100
rtrim1 trim1_source trim1 100
rtrim0 trim0_source trim0 100

.control
save v(sdo) v(rep) v(q) v(clk) v(cal_short) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
* The d_cosim and bridge devices make ngspice cut trtol to 1, which nearly doubles the steps at each comparator
* clock. The offset is read from decisions 0.4 mV apart, so the transient keeps the usual trtol of 7.
set xtrtol=7
tran 1n $&stop_time 0 2n
let x = v(sdo) - v(rep)
set wr_singlescale
set wr_vecnames
wrdata comparator.txt x v(q) v(clk) v(cal_short) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
.endc
.end
