* ============================================================================
*  bit45.spice             45 degree bit, core with its inductors
* ============================================================================

.subckt bit45 in out hp lp vss

xcore     left  right  tap1  tap2  hp  lp  vss  bit45_core

* series inductors
xl1       in     left  vss   ind_q15  inductance=294p
xl2       right  out  vss    ind_q15  inductance=294p

* tap inductors
xl3       left   tap1  vss   ind_q15  inductance=2380p
xl4       right  tap2  vss   ind_q15  inductance=2950p

* low-pass DC return
* The low-pass state has no switch to ground, so xl5 returns the whole path
* at tap1. It is tuned out with the tap capacitance, and xl3 and xl4 differ
* for it.
xl5       tap1   vss  vss    ind_q15  inductance=7080p

* port wire loads
cwire_in  in   vss  10f   ; estimate, half of the inter-bit net
cwire_out out  vss  10f   ; estimate, half of the inter-bit net

.ends bit45
