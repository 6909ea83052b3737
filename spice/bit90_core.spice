* ============================================================================
*  bit90_core.spice        90 degree embedded-switch bit, switches and MIMs
* ============================================================================
* Bridged embedded pi. The series arm (xls1, C', xls2) is a capacitor in the
* high-pass state and an inductor in the low-pass state, and each shunt arm
* (C', then its inductor to vss) is an inductor in the high-pass state and a
* capacitor in the low-pass state. The shunt arms are turned round, so the
* shunt inductor's winding capacitance sits across the inductor and not in
* C'. The port return inductors in the wrapper absorb the capacitance that
* both states leave at the ports.
*
* A fixed MIM (xcb) bridges the series arm from in to out. It adds to the
* high-pass series capacitance and sits across the low-pass series
* inductance. The shift is then flatter across the band and both switched
* arms resonate well above 16.4 GHz, so the MIM corner moves them less.
*
* Realised split per arm at tt (fF unless stated). The series arm's L is its
* two inductors in series, and the bridge's L is its strap lead. Junction
* and winding capacitance sit on nodes outside C' and are absorbed into the
* match.
*
*   arm      L        MIM    Coff   C'     MIM share  junction        winding          switch            Ron       wcs resonance
*   series   448 pH   120    31     151     80 %      44 at series1   12 at series1    xms   166u ng=33  3.7 ohm   18.6 GHz
*                                                     44 at series2   12 at series2
*   shunt    949 pH    41    12      52     78 %      16 at port      31 at each end   xmp1  62u ng=12   10 ohm    21.8 GHz
*                                                     16 at shunt1/2
*   bridge   100 pH    62     0      62    100 %      none            none             none              none      61 GHz

.subckt bit90_core in out series1 series2 shunt1 shunt2 bridge hp lp vss

* series arm
xms   series1  gs   series2  vss  sg13_lv_nmos  w=166u  l=0.13u  ng=33    ; 3.7 ohm on, sets the low-pass loss against the high-pass loss
xcs   series1  series2       cap_cmim  w=8.89u  l=8.89u                ; 120 fF, with Coff places the arm at 18.6 GHz at wcs
xrs   lp       gs   vss      rppd      w=0.5u   l=4.65u  b=0           ; 2.5 kohm gate feed, 0.7 ns

* bridge
xcb   bridge   out           cap_cmim  w=6.37u  l=6.37u                ; 62 fF, flattens the shift across the band

* shunt arm at in
xmp1  in       gp1  shunt1   vss  sg13_lv_nmos  w=62u   l=0.13u  ng=12    ; Coff keeps the shunt MIM share near the series arm's
xcp1  in       shunt1        cap_cmim  w=5.15u  l=5.15u                ; 41 fF, low-pass shunt capacitance left after the port load
xrp1  hp       gp1  vss      rppd      w=0.5u   l=4.65u  b=0           ; 2.5 kohm gate feed, 0.3 ns

* shunt arm at out
xmp2  out      gp2  shunt2   vss  sg13_lv_nmos  w=62u   l=0.13u  ng=12    ; as xmp1
xcp2  out      shunt2        cap_cmim  w=5.15u  l=5.15u                ; as xcp1
xrp2  hp       gp2  vss      rppd      w=0.5u   l=4.65u  b=0           ; as xrp1

* wire loads
* TopMetal2 straps 10 um wide, about 0.1 fF per um of length
cwin   in       vss  12f  ; estimate, 20 um port strap to xmp1 and xcp1, half of the bridge strap
cwout  out      vss  2f   ; estimate, 20 um port strap to xmp2 and xcp2
cwb    bridge   vss  10f  ; estimate, half of the 200 um bridge strap from in to xcb
cws1   series1  vss  3f   ; estimate, 30 um from xls1 to xms and xcs
cws2   series2  vss  3f   ; estimate, 30 um from xls2 to xms and xcs
cwp1   shunt1   vss  3f   ; estimate, 30 um from xmp1 and xcp1 to xlp1
cwp2   shunt2   vss  3f   ; estimate, 30 um from xmp2 and xcp2 to xlp2

.ends bit90_core
