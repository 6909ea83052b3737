* ============================================================================
*  bit22.spice             22.5 degree bit, core with its inductors
* ============================================================================

.subckt bit22 in out hp lp vss

xcore  in  out  series1  series2  balance  shunt1  shunt2  ground1  ground2  hp  lp  vss  bit22_core

* series arm
xls1   in            series1_lead  vss  ind_q15  inductance=19.61p
xls2   series2_lead  out           vss  ind_q15  inductance=73.08p
lls1   series1       series1_lead  10p  ; estimate, 15 um TopMetal2 lead at 0.7 pH/um
lls2   series2       series2_lead  10p  ; estimate, as lls1

* port returns
* Both states leave nearly the same capacitance at each port (windings,
* junctions, the shunt arm and wire), so a fixed inductor tunes it out. It
* is also the DC return of the port in every word.
xlr1   in_return     return1       vss  ind_q15  inductance=1002p
xlr2   out_return    return2       vss  ind_q15  inductance=1006p
llr1   in            in_return     10p  ; estimate, as lls1
llr2   out           out_return    10p  ; estimate, as lls1

* ground returns
* The shunt switches and the return inductors take separate straps to the
* ground ring.
lgnd1  ground1  vss  20p  ; estimate, 40 um TopMetal1 strap at 0.5 pH/um
lgnd2  ground2  vss  20p  ; estimate, as lgnd1
lgnd3  return1  vss  20p  ; estimate, as lgnd1
lgnd4  return2  vss  20p  ; estimate, as lgnd1

* port wire loads
cwire_in   in   vss  10f  ; estimate, half of the inter-bit net
cwire_out  out  vss  10f  ; estimate, half of the inter-bit net

.ends bit22
