* pad_coil: series coil between the output stage and the pad, lumped

* The kit's inductor2 has no ngspice model, so these values are our estimate for the cell drawn with
* nr_r=3, w=15u, s=2.1u, d=100u (an octagon on TopMetal2 with TopMetal1 crossings, 198 um across).
* L is the current-sheet formula for an octagon, R comes from the kit's sheet and via resistances and
* C is the winding band over the substrate with its edge fringe. L should hold to about 10% and C to
* about 30% until the drawn coil has been through a field solver.
*
* Rskin across Lskin makes the series resistance double between DC and 5 GHz, where the skin depth
* (1.3 um) is under half the metal's thickness and the inner turns crowd the current. The rise goes
* as f squared below the corner instead of as its root, which is small next to 75 ohm at every
* frequency. Both resistors follow aluminium's 0.39%/K, because the kit's layer data gives no
* temperature coefficient for TopMetal2. The capacitors go straight to vss without the substrate's
* resistance.
.subckt pad_coil stage pad vss

* series path
Lmain stage mid 1.685n         $ 1.77 nH for 3 turns at d_avg 149 um, less Lskin
Lskin mid skin 0.083n          $ 2.6 ohm at 5 GHz, the corner with Rskin
Rskin mid skin 2.6 tc1=3.9e-3  $ adds 1.3 ohm at 5 GHz
Rdc skin pad 1.3 tc1=3.9e-3    $ 1483 um of 15 um TopMetal2 at 11 mohm/sq (1.09), crossings and TopVia2 arrays

* capacitance to substrate
Cstage stage vss 64f           $ half of 128 fF, a 49.2 um band 494 um round at 11.2 um
Cpad pad vss 64f               $ the other half
Cwinding stage pad 3f          $ two crossings of 225 um2 at 2.8 um, in series through the turns
.ends pad_coil
