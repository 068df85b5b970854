cgm_bias block bench, power-up from zero state, unit and standing currents

* supplies, 2 ns edge from zero
* ngspice stops in the core's Q1 during the edge at the slow corner for some time grids (1 ns edge
* with a 2 ns step limit, 2 ns edge with 0.1 ns output step), so keep this edge and step limit.
vcc vcc 0 dc {vcc} pwl(0 0 2n {vcc})
vdd vdd 0 dc {vdd} pwl(0 0 2n {vdd})

xbias iunit istand vcc 0 cgm_bias

* iunit load, zcode_dac at n = 107 with its tail held at 1.0 V
viunit iunit iunit_dac 0
xwire_iunit iunit_dac 0 cparasitic C=20f
xdac vdd vdd 0 vdd 0 vdd vdd 0 iunit_dac tail vcc vdd 0 zcode_dac
vtail tail 0 1.0

* istand load, R_rep to vcc and the estimated REP route
vistand rep istand 0
xrep vcc rep 0 rppd w=4u l=3.58u b=0 m=1
xwire_rep rep 0 cparasitic C=10f

* second copy on a 1 us supply ramp
vcc_ramp vcc_ramp 0 dc {vcc} pwl(0 0 1u {vcc})
vdd_ramp vdd_ramp 0 dc {vdd} pwl(0 0 1u {vdd})
xbias_ramp iunit_ramp istand_ramp vcc_ramp 0 cgm_bias
xwire_iunit_ramp iunit_ramp 0 cparasitic C=20f
xdac_ramp vdd_ramp vdd_ramp 0 vdd_ramp 0 vdd_ramp vdd_ramp 0 iunit_ramp tail vcc_ramp vdd_ramp 0 zcode_dac
vistand_ramp rep_ramp istand_ramp 0
xrep_ramp vcc_ramp rep_ramp 0 rppd w=4u l=3.58u b=0 m=1
xwire_rep_ramp rep_ramp 0 cparasitic C=10f

.control
tran 1n 3u 0 1n

* final values, iunit node settled
let last = length(time) - 1
let iunit_tran = -i(viunit)
let istand_tran = i(vistand)
let iu = iunit_tran[last]
let is = istand_tran[last]
let iunit_ua = iu*1e6
let istand_ua = is*1e6
let istand_ratio = is/(16*iu)
let supply_ua = -i(vcc)[last]*1e6 - istand_ua
echo "iunit_ua = $&iunit_ua"
echo "istand_ua = $&istand_ua"
echo "istand_ratio = $&istand_ratio"
echo "vcc_current_ua = $&supply_ua"

* settling from zero state
* Each time is the last sample outside the band. The core's own I_u is read as the drop on
* R_ptat (node e2), ahead of Q7 and the iunit node.
let late = time ge 200n
let istand_error = abs(istand_tran/(16*iu) - 1)
let istand_error_200ns_pct = vecmax(istand_error*late)*100
let istand_settle_ns = vecmax(time*(abs(istand_tran/is - 1) gt 0.01))*1e9
let core_settle_ns = vecmax(time*(abs(v(xbias.e2)/v(xbias.e2)[last] - 1) gt 0.01))*1e9
let iunit_settle_ns = vecmax(time*(abs(iunit_tran/iu - 1) gt 0.01))*1e9
let iunit_node_settle_ns = vecmax(time*(abs(v(iunit) - v(iunit)[last]) gt 0.01))*1e9
let iunit_drift_200ns_pct = vecmax(abs(iunit_tran/iu - 1)*late)*100
echo "istand_error_200ns_pct = $&istand_error_200ns_pct"
echo "istand_settle_ns = $&istand_settle_ns"
echo "core_settle_ns = $&core_settle_ns"
echo "iunit_settle_ns = $&iunit_settle_ns"
echo "iunit_node_settle_ns = $&iunit_node_settle_ns"
echo "iunit_drift_200ns_pct = $&iunit_drift_200ns_pct"

* slow supply ramp
let istand_ramp_tran = i(vistand_ramp)
let is_ramp = istand_ramp_tran[last]
let ramp_settle_us = vecmax(time*(abs(istand_ramp_tran/is_ramp - 1) gt 0.01))*1e6
let ramp_istand_match = is_ramp/is
echo "ramp_settle_us = $&ramp_settle_us"
echo "ramp_istand_match = $&ramp_istand_match"

* device limits from 200 ns on
* V_CE of every conducting HBT, and drain to bulk of the PMOS mirror
let vce = vector(8)
let vce[0] = vecmax(v(xbias.x)*late)
let vce[1] = vecmax((v(xbias.g) - v(xbias.e2))*late)
let vce[2] = vecmax((v(vcc) - v(xbias.b))*late)
let vce[3] = vecmax(v(iunit)*late)
let vce[4] = vecmax((v(rep) - v(xbias.e8))*late)
let vce[5] = vecmax((v(xbias.y) - v(xbias.e9))*late)
let vce[6] = vecmax((v(vcc) - v(xbias.y2))*late)
let vce[7] = vecmax(v(xbias.y2)*late)
let hbt_vce_max = vecmax(vce)
let vdb = vector(3)
let vdb[0] = vecmax((v(vcc) - v(xbias.g))*late)
let vdb[1] = vecmax((v(vcc) - v(xbias.x))*late)
let vdb[2] = vecmax((v(vcc) - v(xbias.y))*late)
let pmos_db_max = vecmax(vdb)
let e8_v = v(xbias.e8)[last]
let q8_vce_at_vcc = v(vcc)[last] - e8_v
echo "hbt_vce_max = $&hbt_vce_max"
echo "pmos_db_max = $&pmos_db_max"
echo "e8_v = $&e8_v"
echo "q8_vce_at_vcc = $&q8_vce_at_vcc"

* temperature, at this corner's supplies and process
option temp=0
op
let iu_t = -i(viunit)
let ratio_t = i(vistand)/(16*iu_t)
let rrep_t = (v(vcc) - v(rep))/i(vistand)
set iu_0 = "$&iu_t"
set ratio_0 = "$&ratio_t"
set rrep_0 = "$&rrep_t"
option temp=100
op
let iu_t = -i(viunit)
let ratio_t = i(vistand)/(16*iu_t)
let rrep_t = (v(vcc) - v(rep))/i(vistand)
let iu_0 = $iu_0
let rrep_0 = $rrep_0
let iunit_0c_ua = iu_0*1e6
let iunit_100c_ua = iu_t*1e6
echo "iunit_0c_ua = $&iunit_0c_ua"
echo "iunit_100c_ua = $&iunit_100c_ua"
echo "istand_ratio_0c = $ratio_0"
echo "istand_ratio_100c = $&ratio_t"

* The termination's gm goes as I / (nf V_T), with nf = 1.016 (1 + 1.5e-4 (T - 27)) in the kit's npn13G2v,
* and the loop matches it to a load scaled from R_rep, so gm R_rep is the figure that must hold over temperature.
let gm_rrep_0 = iu_0*rrep_0/(1.01189*273.15)
let gm_rrep_100 = iu_t*rrep_t/(1.02712*373.15)
let gm_ratio = gm_rrep_0/gm_rrep_100
echo "gm_rrep_0c_over_100c = $&gm_ratio"
.endc
