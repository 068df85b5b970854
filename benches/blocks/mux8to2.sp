mux8to2 with eight 1.25 Gb/s streams
.include $ROOT/spice/mux8to2.spice

* supply and tail bias
vcc vcc 0 {vcc}
ibias vcc vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=2

* 1.25 GHz clock, rising edge in the middle of the input bits
vck1p ck1ps 0 pulse({vcc-0.3} {vcc} 380p 50p 50p 350p 800p)
vck1n ck1ns 0 pulse({vcc} {vcc-0.3} 380p 50p 50p 350p 800p)
rck1p ck1ps ck1ip 50
rck1n ck1ns ck1in 50
xclk1 ck1ip ck1in ck1p ck1n vcc 0 vbn cml_clkbuf

* 2.5 GHz clock, rising edge 200 ps after the first-stage output moves
vck2p ck2ps 0 pulse({vcc-0.3} {vcc} 205p 25p 25p 175p 400p)
vck2n ck2ns 0 pulse({vcc} {vcc-0.3} 205p 25p 25p 175p 400p)
rck2p ck2ps ck2ip 50
rck2n ck2ns ck2in 50
xclk2 ck2ip ck2in ck2p ck2n vcc 0 vbn cml_clkbuf

* input r carries bits 8i + r, 40 bits of PRBS7
vi0p i0ps 0 pwl( 0 {vcc} 1580p {vcc} 1630p {vcc-0.3} 2380p {vcc-0.3} 2430p {vcc} 3180p {vcc} 3230p
+ {vcc-0.3})
vi0n i0ns 0 pwl( 0 {vcc-0.3} 1580p {vcc-0.3} 1630p {vcc} 2380p {vcc} 2430p {vcc-0.3} 3180p {vcc-0.3}
+ 3230p {vcc})
ri0p i0ps i0p 50
ri0n i0ns i0n 50
vi1p i1ps 0 pwl( 0 {vcc-0.3} 780p {vcc-0.3} 830p {vcc} 1580p {vcc} 1630p {vcc-0.3} 3180p {vcc-0.3}
+ 3230p {vcc})
vi1n i1ns 0 pwl( 0 {vcc} 780p {vcc} 830p {vcc-0.3} 1580p {vcc-0.3} 1630p {vcc} 3180p {vcc} 3230p
+ {vcc-0.3})
ri1p i1ps i1p 50
ri1n i1ns i1n 50
vi2p i2ps 0 pwl( 0 {vcc} 2380p {vcc} 2430p {vcc-0.3} 3180p {vcc-0.3} 3230p {vcc})
vi2n i2ns 0 pwl( 0 {vcc-0.3} 2380p {vcc-0.3} 2430p {vcc} 3180p {vcc} 3230p {vcc-0.3})
ri2p i2ps i2p 50
ri2n i2ns i2n 50
vi3p i3ps 0 pwl( 0 {vcc-0.3} 780p {vcc-0.3} 830p {vcc} 3180p {vcc} 3230p {vcc-0.3})
vi3n i3ns 0 pwl( 0 {vcc} 780p {vcc} 830p {vcc-0.3} 3180p {vcc-0.3} 3230p {vcc})
ri3p i3ps i3p 50
ri3n i3ns i3n 50
vi4p i4ps 0 pwl( 0 {vcc} 780p {vcc} 830p {vcc-0.3} 1580p {vcc-0.3} 1630p {vcc} 2380p {vcc} 2430p
+ {vcc-0.3} 3180p {vcc-0.3} 3230p {vcc})
vi4n i4ns 0 pwl( 0 {vcc-0.3} 780p {vcc-0.3} 830p {vcc} 1580p {vcc} 1630p {vcc-0.3} 2380p {vcc-0.3}
+ 2430p {vcc} 3180p {vcc} 3230p {vcc-0.3})
ri4p i4ps i4p 50
ri4n i4ns i4n 50
vi5p i5ps 0 pwl( 0 {vcc-0.3} 780p {vcc-0.3} 830p {vcc} 1580p {vcc} 1630p {vcc-0.3})
vi5n i5ns 0 pwl( 0 {vcc} 780p {vcc} 830p {vcc-0.3} 1580p {vcc-0.3} 1630p {vcc})
ri5p i5ps i5p 50
ri5n i5ns i5n 50
vi6p i6ps 0 pwl( 0 {vcc-0.3} 2380p {vcc-0.3} 2430p {vcc})
vi6n i6ns 0 pwl( 0 {vcc} 2380p {vcc} 2430p {vcc-0.3})
ri6p i6ps i6p 50
ri6n i6ns i6n 50
vi7p i7ps 0 pwl( 0 {vcc} 780p {vcc} 830p {vcc-0.3} 2380p {vcc-0.3} 2430p {vcc})
vi7n i7ns 0 pwl( 0 {vcc-0.3} 780p {vcc-0.3} 830p {vcc} 2380p {vcc} 2430p {vcc-0.3})
ri7p i7ps i7p 50
ri7n i7ns i7n 50

xdut i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n
+ ck1p ck1n ck2p ck2n ep en op on vcc 0 vbn mux8to2

* ffe_mux retiming latches
xle ep en ck2n ck2p le len vcc 0 vbn cml_latch
xlo op on ck2n ck2p lo lon vcc 0 vbn cml_latch

.control
tran 0.5p 5.2n

* supply power with the clock buffers and bias, taken before linearize leaves this plot
meas tran supply_ma avg i(vcc) from=1.2n to=5.2n
meas tran supply_v avg v(vcc) from=1.2n to=5.2n
let supply_mw = -supply_ma * supply_v * 1000
print supply_mw
let de = v(ep) - v(en)
let do = v(op) - v(on)
let ds0 = v(xdut.s0p) - v(xdut.s0n)
let dck1 = v(ck1p) - v(ck1n)
let dck2 = v(ck2p) - v(ck2n)
linearize de do ds0 dck1 dck2
compose bits values 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1

* E carries b(2k) and O b(2k+1) from 1205 ps + 200 ps k
let errors = 0
let eye_mv = 1000
let k = 1
while k < 20
  let index = floor((1330e-12 + k * 200e-12) / 0.5e-12)
  if (de[index] > 0) ne (bits[2 * k] > 0.5)
    let errors = errors + 1
  end
  if (do[index] > 0) ne (bits[2 * k + 1] > 0.5)
    let errors = errors + 1
  end
  let eye_mv = min(eye_mv, 1000 * min(abs(de[index]), abs(do[index])))
  let k = k + 1
end
print errors
print eye_mv

* clock edge to output, worst of the edges where the output moves
let stage1_delay_ps = 0
let stage2_delay_ps = 0
let n = 3
while n < 9
  meas tran edge1 when dck1=0 cross=$&n
  meas tran move1 when ds0=0 td=$&edge1 cross=1
  if (move1 - edge1) < 150e-12
    let stage1_delay_ps = max(stage1_delay_ps, (move1 - edge1) * 1e12)
  end
  let n = n + 1
end
let n = 4
while n < 20
  meas tran edge2 when dck2=0 cross=$&n
  meas tran move2 when de=0 td=$&edge2 cross=1
  if (move2 - edge2) < 150e-12
    let stage2_delay_ps = max(stage2_delay_ps, (move2 - edge2) * 1e12)
  end
  let n = n + 1
end
print stage1_delay_ps
print stage2_delay_ps
.endc
.end
