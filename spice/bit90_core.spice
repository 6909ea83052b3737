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
* Realised split per arm at tt (fF unless stated), on the core extracted
* with wire resistance. C' is the MIM, the switch Coff (PSP model,
* pre_layout=0) and the extracted drain-to-source coupling of the
* Metal2-doubled finger strips, 0.29 fF per um of width for the series
* switch and 0.30 fF/um for the shunt switches. The series arm's L is its
* two inductors in series, and the bridge's L is its strap lead. The wiring
* R is the extracted resistance added to the switch's Ron, port to port
* through the on switch. Junction and winding capacitance sit on nodes
* outside C' and are absorbed into the match.
*
*   arm      L        MIM    Coff   wiring  C'     MIM share  junction        winding          switch              Ron       wiring R   wcs resonance
*   series   436 pH    50.5  21.5   47.7    120     42 %      42 at series1   12 at series1    xms   165u ng=33    3.8 ohm   0.59 ohm   21.6 GHz
*                                                             42 at series2   12 at series2
*   shunt    882 pH    13.9   8.3   18.9     41     34 %      16 at port      31 at each end   xmp1  62.4u ng=12   10 ohm    1.62 ohm   26.0 GHz
*                                                             16 at shunt1/2
*   bridge   100 pH    85     0      0       85    100 %      none            none             none                none      none       52 GHz
*
* The wiring comes from signoff run signoff/bit90_slice.toml and the wiring
* R from make resistance. The shunt arms hold a smaller MIM share than the
* series arm, because the finger coupling fills most of their C'. Every
* switch sits in its own ptap ring, tied to vss through wide metal, so the
* junctions see a body held at vss within a few ohm. The bit still meets
* its share at every corner and crossing.

.subckt bit90_core in out series1 series2 shunt1 shunt2 bridge hp lp vss

* Every switch carries pre_layout=0 to match the extracted device. The core
* is drawn, so its wiring and finger coupling come from the extraction and
* no capacitive estimate is kept here.

* series arm
xms   series1  gs   series2  vss  sg13_lv_nmos  w=165u  l=0.13u  ng=33  pre_layout=0  ; 3.8 ohm on, sets the low-pass loss against the high-pass loss
xcs   series1  series2       cap_cmim  w=5.745u  l=5.745u               ; 50 fF, with Coff and finger coupling places the arm at 21.6 GHz at wcs
xrs   lp       gs   vss      rppd      w=0.5u   l=4.65u  b=0           ; 2.5 kohm gate feed, 0.7 ns

* bridge
xcb   bridge   out           cap_cmim  w=7.495u  l=7.495u                ; 85 fF, flattens the shift across the band

* shunt arm at in
xmp1  in       gp1  shunt1   vss  sg13_lv_nmos  w=62.4u l=0.13u  ng=12  pre_layout=0  ; 10 ohm on, its Coff and finger coupling fill most of C'
xcp1  in       shunt1        cap_cmim  w=2.985u  l=2.985u               ; 14 fF, low-pass shunt capacitance left after the port load
xrp1  hp       gp1  vss      rppd      w=0.5u   l=4.65u  b=0           ; 2.5 kohm gate feed, 0.3 ns

* shunt arm at out
xmp2  out      gp2  shunt2   vss  sg13_lv_nmos  w=62.4u l=0.13u  ng=12  pre_layout=0  ; as xmp1
xcp2  out      shunt2        cap_cmim  w=2.985u  l=2.985u               ; as xcp1
xrp2  hp       gp2  vss      rppd      w=0.5u   l=4.65u  b=0           ; as xrp1

.ends bit90_core
