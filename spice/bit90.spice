* ============================================================================
*  bit90.spice             90 degree bit, core with its inductors
* ============================================================================

.subckt bit90 in out hp lp vss

xcore  in  out  series1  series2  middle  shunt  hp  lp  vss  bit90_core

* series inductors
xls1   in      series1  vss  ind_q15  inductance=566p
xls2   out     series2  vss  ind_q15  inductance=566p

* shunt inductor
xlp    middle  shunt  vss    ind_q15  inductance=994p

* port returns
* The ports float in the hp state, so each gets its own return. Their
* susceptance is absorbed into the match.
xlr1   in      vss  vss      ind_q15  inductance=7n
xlr2   out     vss  vss      ind_q15  inductance=7n

* port wire estimates
cwire_in   in   vss  10f   ; estimate, half of the inter-bit net
cwire_out  out  vss  10f   ; estimate, half of the inter-bit net

.ends bit90
