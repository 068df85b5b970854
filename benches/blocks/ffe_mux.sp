ffe_mux at 5 GHz with a 5 Gb/s pattern on E and O
.include $ROOT/spice/ffe_mux.spice

* supply and tail bias
vcc vcc 0 {vcc}
ibias vcc vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=2

* 5 GHz clock, 25 ps edges, 49% duty
vckp ckps 0 pulse({vcc-0.3} {vcc} 180p 25p 25p 73p 200p)
vckn ckns 0 pulse({vcc} {vcc-0.3} 180p 25p 25p 73p 200p)
rckp ckps ckip 50
rckn ckns ckin 50
xclk ckip ckin ckp ckn vcc 0 vbn cml_clkbuf

* E carries b(2m), O carries b(2m+1), 32 bits of PRBS7
vep eps 0 pwl( 0 {vcc} 280p {vcc} 305p {vcc-0.3} 480p {vcc-0.3} 505p {vcc} 1080p {vcc} 1105p
+ {vcc-0.3} 1480p {vcc-0.3} 1505p {vcc} 1880p {vcc} 1905p {vcc-0.3} 2280p {vcc-0.3} 2305p {vcc}
+ 2480p {vcc} 2505p {vcc-0.3} 2680p {vcc-0.3} 2705p {vcc} 2880p {vcc} 2905p {vcc-0.3} 3080p
+ {vcc-0.3} 3105p {vcc})
ven ens 0 pwl( 0 {vcc-0.3} 280p {vcc-0.3} 305p {vcc} 480p {vcc} 505p {vcc-0.3} 1080p {vcc-0.3} 1105p
+ {vcc} 1480p {vcc} 1505p {vcc-0.3} 1880p {vcc-0.3} 1905p {vcc} 2280p {vcc} 2305p {vcc-0.3} 2480p
+ {vcc-0.3} 2505p {vcc} 2680p {vcc} 2705p {vcc-0.3} 2880p {vcc-0.3} 2905p {vcc} 3080p {vcc} 3105p
+ {vcc-0.3})
vop ops 0 pwl( 0 {vcc} 680p {vcc} 705p {vcc-0.3} 880p {vcc-0.3} 905p {vcc} 1080p {vcc} 1105p
+ {vcc-0.3} 1280p {vcc-0.3} 1305p {vcc} 1480p {vcc} 1505p {vcc-0.3} 1880p {vcc-0.3} 1905p {vcc}
+ 2880p {vcc} 2905p {vcc-0.3} 3080p {vcc-0.3} 3105p {vcc})
von ons 0 pwl( 0 {vcc-0.3} 680p {vcc-0.3} 705p {vcc} 880p {vcc} 905p {vcc-0.3} 1080p {vcc-0.3} 1105p
+ {vcc} 1280p {vcc} 1305p {vcc-0.3} 1480p {vcc-0.3} 1505p {vcc} 1880p {vcc} 1905p {vcc-0.3} 2880p
+ {vcc-0.3} 2905p {vcc} 3080p {vcc} 3105p {vcc-0.3})
rep eps ep 50
ren ens en 50
rop ops op 50
ron ons on 50

xdut ep en op on ckp ckn prep pren mainp mainn postp postn vcc 0 vbn ffe_mux

* predriver inputs
cprep prep 0 20f
cpren pren 0 20f
cmainp mainp 0 20f
cmainn mainn 0 20f
cpostp postp 0 20f
cpostn postn 0 20f

.control
tran 0.5p 3.6n

* supply power with the clock buffer and bias, taken before linearize leaves this plot
meas tran supply_ma avg i(vcc) from=0.5n to=3.5n
meas tran supply_v avg v(vcc) from=0.5n to=3.5n
let supply_mw = -supply_ma * supply_v * 1000
print supply_mw
let dpre = v(prep) - v(pren)
let dmain = v(mainp) - v(mainn)
let dpost = v(postp) - v(postn)
let dck = v(ckp) - v(ckn)
linearize dpre dmain dpost dck
compose bits values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1
* UI k is sampled 480 ps + k UI into the run, where main carries b(k)
let tap_errors = 0
let tap_eye_mv = 1000
let k = 3
while k < 30
  let index = floor((480e-12 + k * 100e-12) / 0.5e-12)
  let sample = vector(3)
  let sample[0] = dpre[index]
  let sample[1] = dmain[index]
  let sample[2] = dpost[index]
  let expect = vector(3)
  let expect[0] = bits[k + 1]
  let expect[1] = bits[k]
  let expect[2] = bits[k - 1]
  let tap = 0
  while tap < 3
    if (sample[tap] > 0) ne (expect[tap] > 0.5)
      let tap_errors = tap_errors + 1
    end
    if abs(sample[tap]) * 1000 < tap_eye_mv
      let tap_eye_mv = abs(sample[tap]) * 1000
    end
    let tap = tap + 1
  end
  let k = k + 1
end
print tap_errors
print tap_eye_mv

* clock crossing at the selectors to the main tap output, worst edge
let tap_delay_ps = 0
let n = 4
while n < 30
  meas tran edge when dck=0 cross=$&n
  meas tran move when dmain=0 td=$&edge cross=1
  if (move - edge) < 60e-12
    let tap_delay_ps = max(tap_delay_ps, (move - edge) * 1e12)
  end
  let n = n + 1
end
print tap_delay_ps
.endc
.end
