* ============================================================================
*  bit90.spice             90 degree bit, core with its inductors
* ============================================================================

.subckt bit90 in out hp lp vss

xcore  in  out  series1  series2  shunt1  shunt2  bridge  hp  lp  vss  bit90_core

* series arm
xls1   in       series1  vss  ind_q15  inductance=218p
xls2   series2  out      vss  ind_q15  inductance=218p

* shunt arms
xlp1   shunt1   ground1  vss  ind_q15  inductance=881.5p
xlp2   shunt2   ground2  vss  ind_q15  inductance=881.5p

* port returns
* Both states leave the same excess capacitance at each port (windings,
* junctions and wire), so a fixed inductor tunes it out. It is also the DC
* return of the port in both states.
xlr1   in       return1  vss  ind_q15  inductance=1303p
xlr2   out      return2  vss  ind_q15  inductance=1213p

* bridge lead
lbridge  in     bridge   100p   ; estimate, 200 um TopMetal2 strap from in to xcb at 0.5 pH/um

* ground returns
* The shunt and return inductors of a port take separate straps to the ground
* ring. A shared strap carries the sum of both currents and doubles the
* phase change for a given strap inductance.
lgnd1  ground1  vss  20p   ; estimate, 40 um TopMetal1 strap at 0.5 pH/um
lgnd2  ground2  vss  20p   ; estimate, 40 um TopMetal1 strap at 0.5 pH/um
lgnd3  return1  vss  20p   ; estimate, 40 um TopMetal1 strap at 0.5 pH/um
lgnd4  return2  vss  20p   ; estimate, 40 um TopMetal1 strap at 0.5 pH/um

* bridge strap
* The strap from in to xcb runs outside the core, so its capacitance stays
* an estimate here like its lead inductance.
cbridge_in  in      vss  10f  ; estimate, half of the 200 um TopMetal2 bridge strap at 0.1 fF/um
cbridge     bridge  vss  10f  ; estimate, half of the bridge strap

* port wire loads
cwire_in   in   vss  10f   ; estimate, half of the inter-bit net
cwire_out  out  vss  10f   ; estimate, half of the inter-bit net

.ends bit90
