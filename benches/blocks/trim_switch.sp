trim_switch block bench, on-resistance over the input range and the step left at release

.option method=gear
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* short asserted from 0.1 to 2.1 us, through lvl_up as in cal_path
vsource source 0 dc 0 pwl(0 0 100n 0 100.1n {vdd} 2100n {vdd} 2100.1n 0)
rsource source cal_short 200
xup cal_short short_b vcc vdd 0 lvl_up

* three copies at vcc - 1.1, vcc - 0.93 and vcc - 0.1, with 20 mV between the pad-side inputs
.subckt switch_case vcc vdd short_b level=1 apart=0.02
va sdo 0 {level + apart/2}
vb rep 0 {level - apart/2}
xfilter_sdo sdo a 0 lp_filter
xfilter_rep rep b 0 lp_filter
vsense a a_switch 0
xswitch a_switch b short_b trim_switch
xshift_sdo a shifted_sdo vcc vdd 0 lvl_shift
xshift_rep b shifted_rep vcc vdd 0 lvl_shift
.ends
xlow vcc vdd short_b switch_case level={vcc-1.1}
xmatch vcc vdd short_b switch_case level={vcc-0.93}
xhigh vcc vdd short_b switch_case level={vcc-0.1}

* junction cases: both inputs far below the normal range, and the two ends of the range apart
xdeep vcc vdd short_b switch_case level=0.6
xapart vcc vdd short_b switch_case level={vcc-0.6} apart=1.0

.control
tran 0.1n 3.5u 0 1n
let across_low = v(xlow.a_switch) - v(xlow.b)
meas tran d_low find across_low at=2u
meas tran i_low find i(v.xlow.vsense) at=2u
let across_match = v(xmatch.a_switch) - v(xmatch.b)
meas tran d_match find across_match at=2u
meas tran i_match find i(v.xmatch.vsense) at=2u
let across_high = v(xhigh.a_switch) - v(xhigh.b)
meas tran d_high find across_high at=2u
meas tran i_high find i(v.xhigh.vsense) at=2u
let ron_low_ohm = d_low/i_low
let ron_match_ohm = d_match/i_match
let ron_high_ohm = d_high/i_high
echo "ron_low_ohm = $&ron_low_ohm"
echo "ron_match_ohm = $&ron_match_ohm"
echo "ron_high_ohm = $&ron_high_ohm"

* worst drain-to-bulk of the two devices over the run, shorted and open
let junction_deep = max(abs(v(xdeep.xswitch.middle) - v(xdeep.a)), abs(v(xdeep.xswitch.middle) - v(xdeep.b)))
let junction_apart = max(abs(v(xapart.xswitch.middle) - v(xapart.a)), abs(v(xapart.xswitch.middle) - v(xapart.b)))
meas tran junction_deep_v max junction_deep
meas tran junction_apart_v max junction_apart
echo "junction_deep_v = $&junction_deep_v"
echo "junction_apart_v = $&junction_apart_v"

* short residue: what is left between the shifter inputs during the short, and its share of the 20 mV
let residue_v = v(xmatch.a) - v(xmatch.b)
meas tran residue find residue_v at=2u
let residue_mv = residue*1000
echo "short_residue_mv = $&residue_mv"
foreach case low match high
  let residue_v = v(x{$case}.a) - v(x{$case}.b)
  meas tran residue_{$case} find residue_v at=2u
  let residue_pct = 100*residue_{$case}/0.02
  echo "short_residue_pct_$case = $&residue_pct"
end

* common-mode step at the filter outputs when the short opens
let mid = (v(xmatch.a) + v(xmatch.b))/2
meas tran mid_before find mid at=2.09u
meas tran mid_peak max mid from=2.1u to=3.5u
meas tran mid_dip min mid from=2.1u to=3.5u
let release_step_mv = max(abs(mid_peak - mid_before), abs(mid_dip - mid_before))*1000
echo "release_step_mv = $&release_step_mv"
.endc
