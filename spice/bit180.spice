* ============================================================================
*  bit180.spice            180 degree bit, core and lumped inductors
* ============================================================================

.subckt bit180 in out hp lp vss

xcore  in  out  series1  series2  shunt1  shunt2  shunt_mid  hp  lp  vss  bit180_core

* series arms
xls1  series1  mid  vss        ind_q15  inductance=484p
xls2  series2  mid  vss        ind_q15  inductance=484p

* shunt arms
xle1  in       shunt1  vss     ind_q15  inductance=1315p
xle2  out      shunt2  vss     ind_q15  inductance=1315p
xlm   mid      shunt_mid  vss  ind_q15  inductance=497p

* DC return
* In low-pass every shunt switch is off, so xldc is the only DC path from the
* main nodes to vss. Its 5 nH is absorbed into the middle arm.
xldc  mid      vss  vss        ind_q15  inductance=5n

* port wire loads
cwire_in   in   vss  10f   ; estimate, half of the inter-bit net
cwire_out  out  vss  10f   ; estimate, half of the inter-bit net

.ends bit180
