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
* Realised split per arm at tt (fF unless stated), on the schematic with
* the floorplan's estimates. C' is the MIM, the switch Coff with the
* extracted device settings (pre_layout=0) and the drain-to-source wiring
* of the Metal2-doubled finger strips. The series arm's L is its two
* inductors in series, and the bridge's L is its strap lead. Junction and
* winding capacitance sit on nodes outside C' and are absorbed into the
* match.
*
*   arm      L        MIM    Coff   wiring  C'     MIM share  junction        winding          switch              Ron       wcs resonance
*   series   438 pH    87    21.5   33.0    142     62 %      42 at series1   11 at series1    xms   165u ng=33    3.7 ohm   19.6 GHz
*                                                             42 at series2   11 at series2
*   shunt    969 pH    28     8.3   12.5     49     58 %      16 at port      31 at each end   xmp1  62.4u ng=12   10 ohm    22.4 GHz
*                                                             16 at shunt1/2
*   bridge   100 pH    72     0      0       72    100 %      none            none             none                none      56 GHz

.subckt bit90_core in out series1 series2 shunt1 shunt2 bridge hp lp vss

* Every switch carries pre_layout=0 to match the extracted device. The core
* is drawn, so its wiring and finger coupling come from the extraction and
* no capacitive estimate is kept here.

* series arm
xms   series1  gs   series2  vss  sg13_lv_nmos  w=165u  l=0.13u  ng=33  pre_layout=0  ; 3.7 ohm on, sets the low-pass loss against the high-pass loss
xcs   series1  series2       cap_cmim  w=7.58u  l=7.58u                ; 87 fF, with Coff and wiring places the arm at 19.6 GHz at wcs
xrs   lp       gs   vss      rppd      w=0.5u   l=4.65u  b=0           ; 2.5 kohm gate feed, 0.7 ns

* bridge
xcb   bridge   out           cap_cmim  w=6.86u  l=6.86u                ; 72 fF, flattens the shift across the band

* shunt arm at in
xmp1  in       gp1  shunt1   vss  sg13_lv_nmos  w=62.4u l=0.13u  ng=12  pre_layout=0  ; Coff keeps the shunt MIM share near the series arm's
xcp1  in       shunt1        cap_cmim  w=4.30u  l=4.30u                ; 28 fF, low-pass shunt capacitance left after the port load
xrp1  hp       gp1  vss      rppd      w=0.5u   l=4.65u  b=0           ; 2.5 kohm gate feed, 0.3 ns

* shunt arm at out
xmp2  out      gp2  shunt2   vss  sg13_lv_nmos  w=62.4u l=0.13u  ng=12  pre_layout=0  ; as xmp1
xcp2  out      shunt2        cap_cmim  w=4.30u  l=4.30u                ; as xcp1
xrp2  hp       gp2  vss      rppd      w=0.5u   l=4.65u  b=0           ; as xrp1

.ends bit90_core
