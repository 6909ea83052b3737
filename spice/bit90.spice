* ============================================================================
*  bit90.spice             90 degree bit, core with its inductors
* ============================================================================

.subckt bit90 in out hp lp vss

xcore  in  out  series1  series2  shunt1  shunt2  hp  lp  vss  bit90_core

* series arm
xls1   in       series1  vss  ind_q15  inductance=265p
xls2   series2  out      vss  ind_q15  inductance=265p

* shunt arms
xlp1   shunt1   ground1  vss  ind_q15  inductance=995p
xlp2   shunt2   ground2  vss  ind_q15  inductance=995p

* port returns
* Both states leave the same excess capacitance at each port (windings,
* junctions and wire), so a fixed inductor tunes it out. It is also the DC
* return of the port in both states.
xlr1   in       ground1  vss  ind_q15  inductance=1290p
xlr2   out      ground2  vss  ind_q15  inductance=1290p

* ground returns
* Each port's shunt and return inductors share one strap to the ground ring.
lgnd1  ground1  vss  20p   ; estimate, 40 um TopMetal1 strap at 0.5 pH/um
lgnd2  ground2  vss  20p   ; estimate, 40 um TopMetal1 strap at 0.5 pH/um

* port wire loads
cwire_in   in   vss  10f   ; estimate, half of the inter-bit net
cwire_out  out  vss  10f   ; estimate, half of the inter-bit net

.ends bit90
