* ffe_mux: tap retiming and the three 10 Gb/s tap selectors on the 5 GHz clock

.subckt ffe_mux ep en op on ckp ckn prep pren mainp mainn postp postn vcc vss vbn

* E1 = FF(E), E2 = FF(E1)
xe1m ep en ckn ckp e1m e1mn vcc vss vbn cml_latch
xe1s e1m e1mn ckp ckn e1p e1n vcc vss vbn cml_latch
xe2m e1p e1n ckn ckp e2m e2mn vcc vss vbn cml_latch
xe2s e2m e2mn ckp ckn e2p e2n vcc vss vbn cml_latch

* O1 = FF(O), O2 = FF(O1)
xo1m op on ckn ckp o1m o1mn vcc vss vbn cml_latch
xo1s o1m o1mn ckp ckn o1p o1n vcc vss vbn cml_latch
xo2m o1p o1n ckn ckp o2m o2mn vcc vss vbn cml_latch
xo2s o2m o2mn ckp ckn o2p o2n vcc vss vbn cml_latch

* second inputs held while ck is high
xpreh o1p o1n ckn ckp o1hp o1hn vcc vss vbn cml_latch
xmainh e1p e1n ckn ckp e1hp e1hn vcc vss vbn cml_latch
xposth o2p o2n ckn ckp o2hp o2hn vcc vss vbn cml_latch

* tap selectors, first input while ck is low
xpre e1p e1n o1hp o1hn ckn ckp prep pren vcc vss vbn cml_mux2
xmain o2p o2n e1hp e1hn ckn ckp mainp mainn vcc vss vbn cml_mux2
xpost e2p e2n o2hp o2hn ckn ckp postp postn vcc vss vbn cml_mux2

* routes between the retiming latches and the selectors
xwe1p e1p vss cparasitic c=5f
xwe1n e1n vss cparasitic c=5f
xwe2p e2p vss cparasitic c=5f
xwe2n e2n vss cparasitic c=5f
xwo1p o1p vss cparasitic c=5f
xwo1n o1n vss cparasitic c=5f
xwo2p o2p vss cparasitic c=5f
xwo2n o2n vss cparasitic c=5f
xwo1hp o1hp vss cparasitic c=2f
xwo1hn o1hn vss cparasitic c=2f
xwe1hp e1hp vss cparasitic c=2f
xwe1hn e1hn vss cparasitic c=2f
xwo2hp o2hp vss cparasitic c=2f
xwo2hn o2hn vss cparasitic c=2f

* clock tree to 14 loads, about 150 um
xwckp ckp vss cparasitic c=20f
xwckn ckn vss cparasitic c=20f
.ends
