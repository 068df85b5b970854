cgm_bias block bench, unit and standing currents, power-up and device limits

* Gear integration, because trapezoidal steps of 1 ns give a slow false drift of about 2% in
* the thick-oxide PMOS currents.
.option method=gear trtol=3

* supplies, 2 ns ramp from zero
* The ramp is eased at both ends, since ngspice stops on a timestep in the hot fast corners with
* a plain linear ramp.
vcc vcc 0 dc {vcc} pwl(0 0 0.5n {0.0625*vcc} 1n {0.5*vcc} 1.5n {0.9375*vcc} 2n {vcc})
vdd vdd 0 dc {vdd} pwl(0 0 0.5n {0.0625*vdd} 1n {0.5*vdd} 1.5n {0.9375*vdd} 2n {vdd})

xbias iunit istand vcc 0 cgm_bias

* iunit load, zcode_dac at n = 108 in the 75 ohm mode, tails held at 1.0 V
viunit iunit iunit_dac 0
xwire_iunit iunit_dac 0 cparasitic C=20f
xdac 0 0 vdd vdd 0 vdd vdd 0 0 vdd vdd vdd 0 vdd 0 vdd iunit_dac tail75 tail50 repsink vcc vdd 0 zcode_dac
vtail75 tail75 0 1.0
vtail50 tail50 0 1.0
vrepsink repsink 0 {vcc - 0.1}

* istand load, R_rep to vcc and the estimated REP route
vistand rep istand 0
xrep vcc rep 0 rppd w=4u l=3.58u b=0 m=1
xwire_rep rep 0 cparasitic C=10f

* second copy on a 1 us supply ramp
vcc_ramp vcc_ramp 0 dc {vcc} pwl(0 0 1u {vcc})
vdd_ramp vdd_ramp 0 dc {vdd} pwl(0 0 1u {vdd})
xbias_ramp iunit_ramp istand_ramp vcc_ramp 0 cgm_bias
xwire_iunit_ramp iunit_ramp 0 cparasitic C=20f
xdac_ramp 0 0 vdd_ramp vdd_ramp 0 vdd_ramp vdd_ramp 0 0 vdd_ramp vdd_ramp vdd_ramp 0 vdd_ramp 0 vdd_ramp iunit_ramp tail75 tail50 repsink_ramp vcc_ramp vdd_ramp 0 zcode_dac
vrepsink_ramp repsink_ramp 0 {vcc - 0.1}
vistand_ramp rep_ramp istand_ramp 0
xrep_ramp vcc_ramp rep_ramp 0 rppd w=4u l=3.58u b=0 m=1
xwire_rep_ramp rep_ramp 0 cparasitic C=10f

.control
set num_threads=1
tran 0.2n 1.6u 0 0.2n
let t_end = time[length(time) - 1]
if t_end lt 1.6e-6
  echo "Error: transient stopped at $&t_end s"
end

* final values
let last = length(time) - 1
let iunit_tran = i(viunit)
let istand_tran = i(vistand)
let iu = iunit_tran[last]
let is = istand_tran[last]
let iunit_ua = iu*1e6
let istand_ua = is*1e6
let istand_ratio = is/(7*iu)
echo "iunit_ua = $&iunit_ua"
echo "istand_ua = $&istand_ua"
echo "istand_ratio = $&istand_ratio"

* I_u against V_T ln 8 / R_ptat, with R_ptat = 7.278 R_rep by construction
* and R_rep read from the istand load
let rrep = (v(vcc)[last] - v(rep)[last])/is
let vt_ln8 = 8.617333e-5*(273.15 + $temp)*log(8)
let iunit_over_ideal = iu*7.278*rrep/vt_ln8
echo "rrep_ohm = $&rrep"
echo "iunit_over_ideal = $&iunit_over_ideal"

* settling from zero
* Each time is the last sample outside 1% of the final value. The core is read as the drop on R_ptat.
let settle_limit = time le 1.5u
let istand_settle_ns = vecmax(time*(abs(istand_tran/is - 1) gt 0.01)*settle_limit)*1e9
let core_settle_ns = vecmax(time*(abs(v(xbias.e2)/v(xbias.e2)[last] - 1) gt 0.01)*settle_limit)*1e9
let iunit_settle_ns = vecmax(time*(abs(iunit_tran/iu - 1) gt 0.01)*settle_limit)*1e9
echo "core_settle_ns = $&core_settle_ns"
echo "iunit_settle_ns = $&iunit_settle_ns"
echo "istand_settle_ns = $&istand_settle_ns"

* slow supply ramp
let istand_ramp_tran = i(vistand_ramp)
let is_ramp = istand_ramp_tran[last]
let ramp_settle_us = vecmax(time*(abs(istand_ramp_tran/is_ramp - 1) gt 0.01))*1e6
let ramp_istand_match = is_ramp/is
echo "ramp_settle_us = $&ramp_settle_us"
echo "ramp_istand_match = $&ramp_istand_match"

* device limits from 200 ns on
* Every HBT here conducts after start-up except Qs. Thick-oxide PMOS have source and bulk on vcc,
* so drain and gate to bulk are read from vcc.
let late = time ge 200n
let vce = vector(10)
let vce[0] = vecmax(v(xbias.x)*late)
let vce[1] = vecmax((v(xbias.g) - v(xbias.e2))*late)
let vce[2] = vecmax((v(vcc) - v(xbias.b))*late)
let vce[3] = vecmax(v(xbias.b)*late)
let vce[4] = vecmax((v(rep) - v(xbias.e8))*late)
let vce[5] = vecmax((v(xbias.y) - v(xbias.e9))*late)
let vce[6] = vecmax(v(xbias.s)*late)
let vce[7] = vecmax((v(xbias.s) - v(xbias.sm))*late)
let vce[8] = vecmax(v(xbias.sm)*late)
let vce[9] = vecmax((v(vcc) - v(xbias.b))*late)
let hbt_vce_max_v = vecmax(vce)
let vdb = vector(4)
let vdb[0] = vecmax((v(vcc) - v(xbias.g))*late)
let vdb[1] = vecmax((v(vcc) - v(xbias.x))*late)
let vdb[2] = vecmax((v(vcc) - v(xbias.y))*late)
let vdb[3] = vecmax((v(vcc) - v(iunit))*late)
let pmos_bulk_max_v = vecmax(vdb)
let soa_violations = mean(vce gt 2.2)*length(vce) + mean(vdb gt 1.6)*length(vdb)
let e8_v = v(xbias.e8)[last]
echo "hbt_vce_max_v = $&hbt_vce_max_v"
echo "pmos_bulk_max_v = $&pmos_bulk_max_v"
echo "soa_violations = $&soa_violations"
echo "standing_emitter_v = $&e8_v"

* temperature, at this corner's supplies and process
option temp=0
op
let iu_t = i(viunit)
let ratio_t = i(vistand)/(7*iu_t)
let rrep_t = (v(vcc) - v(rep))/i(vistand)
let e8_t = v(xbias.e8)
set iu_0 = "$&iu_t"
set ratio_0 = "$&ratio_t"
set rrep_0 = "$&rrep_t"
set e8_0 = "$&e8_t"
option temp=100
op
let iu_t = i(viunit)
let ratio_t = i(vistand)/(7*iu_t)
let rrep_t = (v(vcc) - v(rep))/i(vistand)
let iu_0 = $iu_0
let rrep_0 = $rrep_0
let iunit_0c_ua = iu_0*1e6
let iunit_100c_ua = iu_t*1e6
let e8_100 = v(xbias.e8)
echo "iunit_0c_ua = $&iunit_0c_ua"
echo "iunit_100c_ua = $&iunit_100c_ua"
echo "istand_ratio_0c = $ratio_0"
echo "istand_ratio_100c = $&ratio_t"
echo "standing_emitter_0c_v = $e8_0"
echo "standing_emitter_100c_v = $&e8_100"

* The termination's gm goes as I / (nf V_T), with nf = 1.016 (1 + 1.5e-4 (T - 27)) in the kit's npn13G2v,
* and the loop matches it to a load scaled from R_rep, so gm R_rep is the figure that must hold over temperature.
let gm_rrep_0 = iu_0*rrep_0/(1.01189*273.15)
let gm_rrep_100 = iu_t*rrep_t/(1.02712*373.15)
let gm_ratio = gm_rrep_0/gm_rrep_100
echo "gm_rrep_0c_over_100c = $&gm_ratio"
.endc
