zcode_dac block bench, tail current against code with cgm_bias as the unit source

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

xbias iunit istand vcc 0 cgm_bias
vistand rep istand 0
xrep vcc rep 0 rppd w=4u l=3.58u b=0 m=1

* iunit route between the two cells
viunit iunit_dac iunit 0
xwire_iunit iunit_dac 0 cparasitic C=20f

* code bits through 50 ohm, set per point below
vbit0 bit0_src 0 dc 0 pwl(0 {vdd*1} 100n {vdd*1} 100.1n {vdd*0})
rbit0 bit0_src n0 50
vbit1 bit1_src 0 dc 0 pwl(0 {vdd*1} 100n {vdd*1} 100.1n {vdd*0})
rbit1 bit1_src n1 50
vbit2 bit2_src 0 dc 0 pwl(0 {vdd*0} 100n {vdd*0} 100.1n {vdd*0})
rbit2 bit2_src n2 50
vbit3 bit3_src 0 dc 0 pwl(0 {vdd*1} 100n {vdd*1} 100.1n {vdd*0})
rbit3 bit3_src n3 50
vbit4 bit4_src 0 dc 0 pwl(0 {vdd*0} 100n {vdd*0} 100.1n {vdd*0})
rbit4 bit4_src n4 50
vbit5 bit5_src 0 dc 0 pwl(0 {vdd*1} 100n {vdd*1} 100.1n {vdd*1})
rbit5 bit5_src n5 50
vbit6 bit6_src 0 dc 0 pwl(0 {vdd*1} 100n {vdd*1} 100.1n {vdd*0})
rbit6 bit6_src n6 50
vbit7 bit7_src 0 dc 0 pwl(0 {vdd*0} 100n {vdd*0} 100.1n {vdd*1})
rbit7 bit7_src n7 50

xdac n0 n1 n2 n3 n4 n5 n6 n7 iunit_dac out vcc vdd 0 zcode_dac
* out stands for the termination's common emitter node
vout out 0 dc 0.6 ac 1

.control
op
let vdd_now = v(vdd)
set vdd_v = "$&vdd_now"

* n = 64, out at 0.6 V
alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
alter vbit5 dc=0
alter vbit6 dc=$vdd_v
alter vbit7 dc=0
alter vout dc=0.6
op
let err = 100*(-i(vout)/(64*i(viunit))-1)
echo "err_n64_v060_pct = $&err"

* n = 107, out at 0.6 V
alter vbit0 dc=$vdd_v
alter vbit1 dc=$vdd_v
alter vbit2 dc=0
alter vbit3 dc=$vdd_v
alter vbit4 dc=0
alter vbit5 dc=$vdd_v
alter vbit6 dc=$vdd_v
alter vbit7 dc=0
alter vout dc=0.6
op
let err = 100*(-i(vout)/(107*i(viunit))-1)
echo "err_n107_v060_pct = $&err"

* n = 128, out at 0.6 V
alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
alter vbit5 dc=0
alter vbit6 dc=0
alter vbit7 dc=$vdd_v
alter vout dc=0.6
op
let err = 100*(-i(vout)/(128*i(viunit))-1)
echo "err_n128_v060_pct = $&err"

* n = 160, out at 0.6 V
alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
alter vbit5 dc=$vdd_v
alter vbit6 dc=0
alter vbit7 dc=$vdd_v
alter vout dc=0.6
op
let err = 100*(-i(vout)/(160*i(viunit))-1)
echo "err_n160_v060_pct = $&err"

* n = 255, out at 0.6 V
alter vbit0 dc=$vdd_v
alter vbit1 dc=$vdd_v
alter vbit2 dc=$vdd_v
alter vbit3 dc=$vdd_v
alter vbit4 dc=$vdd_v
alter vbit5 dc=$vdd_v
alter vbit6 dc=$vdd_v
alter vbit7 dc=$vdd_v
alter vout dc=0.6
op
let err = 100*(-i(vout)/(255*i(viunit))-1)
echo "err_n255_v060_pct = $&err"

* n = 64, out at 1.5 V
alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
alter vbit5 dc=0
alter vbit6 dc=$vdd_v
alter vbit7 dc=0
alter vout dc=1.5
op
let err = 100*(-i(vout)/(64*i(viunit))-1)
echo "err_n64_v150_pct = $&err"

* n = 107, out at 1.5 V
alter vbit0 dc=$vdd_v
alter vbit1 dc=$vdd_v
alter vbit2 dc=0
alter vbit3 dc=$vdd_v
alter vbit4 dc=0
alter vbit5 dc=$vdd_v
alter vbit6 dc=$vdd_v
alter vbit7 dc=0
alter vout dc=1.5
op
let err = 100*(-i(vout)/(107*i(viunit))-1)
echo "err_n107_v150_pct = $&err"

* n = 128, out at 1.5 V
alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
alter vbit5 dc=0
alter vbit6 dc=0
alter vbit7 dc=$vdd_v
alter vout dc=1.5
op
let err = 100*(-i(vout)/(128*i(viunit))-1)
echo "err_n128_v150_pct = $&err"

* n = 160, out at 1.5 V
alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
alter vbit5 dc=$vdd_v
alter vbit6 dc=0
alter vbit7 dc=$vdd_v
alter vout dc=1.5
op
let err = 100*(-i(vout)/(160*i(viunit))-1)
echo "err_n160_v150_pct = $&err"

* n = 255, out at 1.5 V
alter vbit0 dc=$vdd_v
alter vbit1 dc=$vdd_v
alter vbit2 dc=$vdd_v
alter vbit3 dc=$vdd_v
alter vbit4 dc=$vdd_v
alter vbit5 dc=$vdd_v
alter vbit6 dc=$vdd_v
alter vbit7 dc=$vdd_v
alter vout dc=1.5
op
let err = 100*(-i(vout)/(255*i(viunit))-1)
echo "err_n255_v150_pct = $&err"

* output admittance at out, n = 128 and out at 1.0 V
alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
alter vbit5 dc=0
alter vbit6 dc=0
alter vbit7 dc=$vdd_v
alter vout dc=1.0
ac lin 5 1g 5g
let yout = -i(vout)
let cout = imag(yout)/(2*pi*frequency)
let zout = 1/mag(yout)
let cout_ff = cout[0]*1e15
let zout_5g_ohm = zout[4]
echo "cout_ff = $&cout_ff"
echo "zout_5g_ohm = $&zout_5g_ohm"

* code step 107 to 160 at 100 ns, out at 1.0 V
tran 1n 3u
let iout = -i(vout)
meas tran i_final avg iout from=2.8u to=3u
let outside = abs(iout - i_final) gt 0.01*i_final
let settle_ns = (vecmax(time*outside) - 100n)*1e9
echo "settle_1pct_ns = $&settle_ns"
.endc
