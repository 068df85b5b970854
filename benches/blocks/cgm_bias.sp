cgm_bias block bench, unit and standing currents, start-up from a 1 us supply ramp

* supplies
vcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})
vdd vdd 0 {vdd}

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

.control
tran 2n 4u
let iunit_tran = -i(viunit)
meas tran iu avg iunit_tran from=3u to=4u
meas tran is avg i(vistand) from=3u to=4u
meas tran icc avg i(vcc) from=3u to=4u
let iu_90 = 0.9*iu
meas tran t_start when iunit_tran=iu_90 rise=1
let iunit_ua = iu*1e6
let istand_ua = is*1e6
let istand_ratio = is/(16*iu)
let start_us = t_start*1e6
let supply_ua = -icc*1e6 - istand_ua
echo "iunit_ua = $&iunit_ua"
echo "istand_ua = $&istand_ua"
echo "istand_ratio = $&istand_ratio"
echo "start_us = $&start_us"
echo "vcc_current_ua = $&supply_ua"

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
