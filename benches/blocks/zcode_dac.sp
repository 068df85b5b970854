zcode_dac block bench, tail current against code, and the output mirror under the termination pair

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* code bits through 50 ohm, set per point below
* In a transient the code is 107 until 100 ns and 160 after.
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

* accuracy setup, out held by a source
xbias iunit istand vcc 0 cgm_bias
vistand rep istand 0
xrep vcc rep 0 rppd w=4u l=3.58u b=0 m=1
viunit iunit_dac iunit 0
xwire_iunit iunit_dac 0 cparasitic C=20f
xdac n0 n1 n2 n3 n4 n5 n6 n7 iunit_dac out vcc vdd 0 zcode_dac
vout out 0 dc 0.6 ac 1

* load setup, out under the termination pair
* Both bases sit on SDO behind R_L || Z_out. The source's high level is vcc, above the real SDO
* high level by the standing drop, so the V_CE figures are on the high side.
xbias_t iunit_t istand_t vcc 0 cgm_bias
xrep_t vcc istand_t 0 rppd w=4u l=3.58u b=0 m=1
xwire_iunit_t iunit_t 0 cparasitic C=20f
xdac_t n0 n1 n2 n3 n4 n5 n6 n7 iunit_t tterm vcc vdd 0 zcode_dac
xwire_tterm tterm 0 cparasitic C=20f
vsdo sdo_src 0 dc {vcc} pulse({vcc} {vcc-1.05} 1n 25p 25p 75p 400p)
rsdo sdo_src sdo 37.5
xq13 sdo sdo tterm 0 npn13G2v Nx=4 El=5
xq14 vcc sdo tterm 0 npn13G2v Nx=4 El=5

.save all @q.xdac_t.xqoa.qnpn13g2v[ic] @q.xdac_t.xqob.qnpn13g2v[ic]

.control
op
let vdd_now = v(vdd)
set vdd_v = "$&vdd_now"
let vcc_now = v(vcc)
set vcc_v = "$&vcc_now"
let sdo_low = vcc_now - 1.05
set sdo_low_v = "$&sdo_low"

* offset at n = 0
alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
alter vbit5 dc=0
alter vbit6 dc=0
alter vbit7 dc=0
alter vout dc=0.6
op
let offset = -i(vout)
let offset_ua = offset*1e6
echo "offset_v060_ua = $&offset_ua"
set offset_v060 = "$&offset"
alter vout dc=1.5
op
let offset = -i(vout)
let offset_ua = offset*1e6
echo "offset_v150_ua = $&offset_ua"
set offset_v150 = "$&offset"

* gain error against n I_u, offset taken out
foreach code 64 107 128 160 255
  foreach level 0.6 1.5
    let value = $code
    let bit = 0
    while bit < 8
      let high = floor(value/2^bit) - 2*floor(value/2^(bit + 1))
      let drive = high*$vdd_v
      set bit_name = "$&bit"
      set drive_v = "$&drive"
      alter vbit$bit_name dc=$drive_v
      let bit = bit + 1
    end
    alter vout dc=$level
    op
    if $level = 0.6
      let err = 100*((-i(vout) - $offset_v060)/($code*i(viunit)) - 1)
      echo "err_n{$code}_v060_pct = $&err"
    else
      let err = 100*((-i(vout) - $offset_v150)/($code*i(viunit)) - 1)
      echo "err_n{$code}_v150_pct = $&err"
    end
  end
end

* worst conducting V_CE, SDO at vcc
let worst = 0
set worst_v = 0
foreach code 0 1 2 4 8 16 32 64 107 160 200 255
  let value = $code
  let bit = 0
  while bit < 8
    let high = floor(value/2^bit) - 2*floor(value/2^(bit + 1))
    let drive = high*$vdd_v
    set bit_name = "$&bit"
    set drive_v = "$&drive"
    alter vbit$bit_name dc=$drive_v
    let bit = bit + 1
  end
  op
  let vce_a = (v(tterm) - v(xdac_t.eoa))*(@q.xdac_t.xqoa.qnpn13g2v[ic] gt 1e-6)
  let vce_b = (v(tterm) - v(xdac_t.eob))*(@q.xdac_t.xqob.qnpn13g2v[ic] gt 1e-6)
  let pair = (vce_a + vce_b + abs(vce_a - vce_b))/2
  let worst = (pair + $worst_v + abs(pair - $worst_v))/2
  set worst_v = "$&worst"
end
echo "vce_static_max_v = $worst_v"

* stack at the FFE peak, SDO at vcc - 1.05 V
* The source is moved once so that SDO itself, not the source, sits at that level.
foreach code 128 200
  let value = $code
  let bit = 0
  while bit < 8
    let high = floor(value/2^bit) - 2*floor(value/2^(bit + 1))
    let drive = high*$vdd_v
    set bit_name = "$&bit"
    set drive_v = "$&drive"
    alter vbit$bit_name dc=$drive_v
    let bit = bit + 1
  end
  alter vsdo dc=$vcc_v
  op
  let tail_high = @q.xdac_t.xqoa.qnpn13g2v[ic] + @q.xdac_t.xqob.qnpn13g2v[ic]
  set tail_high_a = "$&tail_high"
  alter vsdo dc=$sdo_low_v
  op
  let source = 2*$sdo_low_v - v(sdo)
  set source_v = "$&source"
  alter vsdo dc=$source_v
  op
  let tail_low = @q.xdac_t.xqoa.qnpn13g2v[ic] + @q.xdac_t.xqob.qnpn13g2v[ic]
  let droop = 100*(tail_low/$tail_high_a - 1)
  let margin = v(tterm) - v(xdac_t.eoa) - 0.3
  let degeneration = v(xdac_t.eoa)
  let tterm_low = v(tterm)
  echo "tterm_low_n{$code}_v = $&tterm_low"
  echo "degeneration_n{$code}_v = $&degeneration"
  echo "stack_margin_n{$code}_v = $&margin"
  echo "droop_n{$code}_pct = $&droop"
end
alter vsdo dc=$vcc_v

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

* code step 107 to 160 at 100 ns, out at 1.0 V, SDO still
alter vbit0 dc=$vdd_v
alter vbit1 dc=$vdd_v
alter vbit2 dc=0
alter vbit3 dc=$vdd_v
alter vbit4 dc=0
alter vbit5 dc=$vdd_v
alter vbit6 dc=$vdd_v
alter vbit7 dc=0
alter @vsdo[pulse] = [ $vcc_v $vcc_v 1n 25p 25p 75p 1 ]
tran 1n 3u
let iout = -i(vout)
meas tran i_final avg iout from=2.8u to=3u
let outside = abs(iout - i_final) gt 0.01*i_final
let settle_ns = (vecmax(time*outside) - 100n)*1e9
echo "settle_1pct_ns = $&settle_ns"

* SDO toggling, n = 107, from a settled operating point
* An isolated FFE peak every 400 ps, from vcc down to vcc - 1.05 V with 25 ps edges.
alter @vsdo[pulse] = [ $vcc_v $sdo_low_v 1n 25p 25p 75p 400p ]
tran 2p 5n 0 5p
let judged = time ge 1n
let vce_a = (v(tterm) - v(xdac_t.eoa))*(@q.xdac_t.xqoa.qnpn13g2v[ic] gt 1e-6)*judged
let vce_b = (v(tterm) - v(xdac_t.eob))*(@q.xdac_t.xqob.qnpn13g2v[ic] gt 1e-6)*judged
let worst_a = vecmax(vce_a)
let worst_b = vecmax(vce_b)
let vce_max = (worst_a + worst_b + abs(worst_a - worst_b))/2
let tterm_min = vecmin(v(tterm) + 5*(1 - judged))
echo "vce_max_v = $&vce_max"
echo "tterm_min_v = $&tterm_min"

* start as the lane does, DAC gate line not settled
* The operating point comes from a 200 ns transient, which leaves the gate line near vdd, so only
* the keep-alive current flows in the mirror while SDO toggles.
optran 0 0 0 100p 200n 0
tran 2p 40n 0 10p
let judged = time ge 10n
let vce_a = (v(tterm) - v(xdac_t.eoa))*(@q.xdac_t.xqoa.qnpn13g2v[ic] gt 1e-6)*judged
let vce_b = (v(tterm) - v(xdac_t.eob))*(@q.xdac_t.xqob.qnpn13g2v[ic] gt 1e-6)*judged
let worst_a = vecmax(vce_a)
let worst_b = vecmax(vce_b)
let vce_startup = (worst_a + worst_b + abs(worst_a - worst_b))/2
let tail = @q.xdac_t.xqoa.qnpn13g2v[ic] + @q.xdac_t.xqob.qnpn13g2v[ic]
let tail_ua = mean(tail)*1e6
echo "vce_startup_max_v = $&vce_startup"
echo "tail_startup_ua = $&tail_ua"

* settling from that start, SDO still, code 160 from 100 ns
alter @vsdo[pulse] = [ $vcc_v $vcc_v 1n 25p 25p 75p 1 ]
tran 2n 6u 0 5n
let tail = @q.xdac_t.xqoa.qnpn13g2v[ic] + @q.xdac_t.xqob.qnpn13g2v[ic]
let last = length(tail) - 1
let outside = abs(tail - tail[last]) gt 0.01*tail[last]
let powerup_us = vecmax(time*outside)*1e6
echo "powerup_settle_us = $&powerup_us"
.endc
