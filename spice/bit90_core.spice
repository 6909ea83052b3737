* ============================================================================
*  bit90_core.spice        90 degree embedded-switch bit, switches and MIMs
* ============================================================================
* Embedded pi. The series arm (xls1, C', xls2) is a capacitor in the
* high-pass state and an inductor in the low-pass state, and each shunt arm
* (C', then its inductor to vss) is an inductor in the high-pass state and a
* capacitor in the low-pass state. The shunt arms are turned round, so the
* shunt inductor's winding capacitance sits across the inductor and not in
* C'. The port return inductors in the wrapper absorb the capacitance that
* both states leave at the ports.
*
* Realised split per arm at tt (fF unless stated). The series arm's L is its
* two inductors in series. Junction and winding capacitance sit on nodes
* outside C' and are absorbed into the match.
*
*   arm      L       MIM    Coff   C'     MIM share  junction        winding          switch            Ron       wcs resonance
*   series   530 pH  136    24     160    85 %       34 at series1   13 at series1    xms   130u ng=26  4.8 ohm   16.6 GHz
*                                                    34 at series2   13 at series2
*   shunt    995 pH   48    10      58    83 %       14 at port      32 across the L  xmp1  52u ng=10   12 ohm    20.2 GHz
*                                                    14 at shunt1/2

.subckt bit90_core in out series1 series2 shunt1 shunt2 hp lp vss

* series arm
xms   series1  gs   series2  vss  sg13_lv_nmos  w=130u  l=0.13u  ng=26   ; 4.8 ohm on, sets the low-pass loss against the high-pass loss
xcs   series1  series2       cap_cmim  w=9.46u  l=9.46u              ; 136 fF, with Coff places the arm at 16.6 GHz at wcs
xrs   lp       gs   vss      rppd      w=0.5u   l=4.65u  b=0         ; 2.5 kohm gate feed, 0.5 ns

* shunt arm at in
xmp1  in       gp1  shunt1   vss  sg13_lv_nmos  w=52u   l=0.13u  ng=10   ; Coff keeps the shunt MIM share near the series arm's
xcp1  in       shunt1        cap_cmim  w=5.6u   l=5.6u               ; 48 fF, low-pass shunt capacitance left after the port load
xrp1  hp       gp1  vss      rppd      w=0.5u   l=4.65u  b=0         ; 2.5 kohm gate feed, 0.2 ns

* shunt arm at out
xmp2  out      gp2  shunt2   vss  sg13_lv_nmos  w=52u   l=0.13u  ng=10   ; as xmp1
xcp2  out      shunt2        cap_cmim  w=5.6u   l=5.6u               ; as xcp1
xrp2  hp       gp2  vss      rppd      w=0.5u   l=4.65u  b=0         ; as xrp1

* wire loads
* TopMetal2 straps 10 um wide, about 0.1 fF per um of length
cwin   in       vss  2f   ; estimate, 20 um port strap to xmp1 and xcp1
cwout  out      vss  2f   ; estimate, 20 um port strap to xmp2 and xcp2
cws1   series1  vss  3f   ; estimate, 30 um from xls1 to xms and xcs
cws2   series2  vss  3f   ; estimate, 30 um from xls2 to xms and xcs
cwp1   shunt1   vss  3f   ; estimate, 30 um from xmp1 and xcp1 to xlp1
cwp2   shunt2   vss  3f   ; estimate, 30 um from xmp2 and xcp2 to xlp2

.ends bit90_core
