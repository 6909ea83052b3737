* ============================================================================
*  bit22.spice            22.5 degree bit, core with its inductors
* ============================================================================

.subckt bit22 in out hp lp vss

xcore     left  right  tap1  tap2  hp  vcore  bit22_core

* line and port inductors
xl1       in     left   vss  ind_q15  inductance=16.6p
xl2       right  out    vss  ind_q15  inductance=16.6p
xl3       left   right  vss  ind_q15  inductance=641p

* tap inductors and their shared return
* The two tap inductors return through xl6, so the even mode of the arms
* sees the tap inductance plus twice xl6 and the odd mode the tap inductance
* alone. The split sets the shift slope across the band and its MIM corner.
xl4       tap1   vtap   vss  ind_q15  inductance=1003p
xl5       tap2   vtap   vss  ind_q15  inductance=1003p
xl6       vtap   vcore  vss  ind_q15  inductance=219p

* ground return
* The core ground is named vcore because ngspice reads a node called gnd as
* node 0, which would short this estimate.
lgnd1     vcore  vss    16p   ; estimate, 40 um of core ground strap and tap leads at 0.4 pH/um

* port wire loads
cwire_in  in   vss  10f   ; estimate, half of the inter-bit net
cwire_out out  vss  10f   ; estimate, half of the inter-bit net

.ends bit22
