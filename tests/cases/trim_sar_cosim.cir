trim_sar through d_cosim with an ideal comparator of 20 mV offset and 3 mV trim steps
* run from the folder that holds trim_sar, compiled with iverilog -g2012

.model vlog d_cosim simulation="ivlng" sim_args=["trim_sar"]
.model to_digital adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=10p t_fall=10p)

vclk clk 0 pulse(0 1.2 3.2n 50p 50p 3.15n 6.4n)
vrst rst 0 pwl(0 0 20n 0 20.1n 1.2)
vstart start 0 pwl(0 0 40n 0 40.1n 1.2)

aadc [clk rst start cmp] [dclk drst dstart dcmp] to_digital
asar [dclk drst dstart dcmp] [t6 t5 t4 t3 t2 t1 t0 short done] vlog
adac [t6 t5 t4 t3 t2 t1 t0 short done] [a6 a5 a4 a3 a2 a1 a0 ashort adone] to_analog

* Icarus hands a vector port over MSB first, so t6 is trim[6]
btrim code 0 v = (64*v(a6) + 32*v(a5) + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0)) / 1.2
bcmp cmp 0 v = (20m - 3m * (v(code) - 64)) > 0 ? 1.2 : 0

.control
tran 1n 2.5u
meas tran short_during find v(ashort) at=0.5u
meas tran trim_code find v(code) at=2.4u
meas tran short_after find v(ashort) at=2.4u
meas tran done_after find v(adone) at=2.4u
.endc
.end
