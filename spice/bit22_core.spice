* ============================================================================
*  bit22_core.spice        22.5 degree embedded-switch bit, switches and MIMs
* ============================================================================
* Embedded pi. The series arm (xls1, C', xls2) is a capacitor in the
* high-pass state and an inductor in the low-pass state. Its MIM xcs is
* reached through the high-pass switch xmh, so that both states carry a
* switch resistance in the series path and their losses track over the
* corners. xcb sits across the low-pass switch directly. Each port carries a
* MIM to a shunt switch that is on in low-pass. The port returns in the
* wrapper tune out the capacitance that both states leave at the ports, so
* the port shunt is inductive in high-pass and capacitive in low-pass.
*
* Realised split at tt (fF, pH, ohm), on the core extracted with wire
* resistance and re-centred on it (make bits, and make resistance for the
* Ron and wiring R). The series C' holds xcs, xcb, the off capacitance of xms
* (PSP, pre_layout=0) and the extracted wiring across it, mostly the
* drain-to-source coupling of its Metal2-doubled strips. Its resonance with
* the series inductance (xls1, xls2 and their lead estimates) is given at the
* wcs MIM corner. The port shunt's high-pass C is xca in series with the off
* xma, its strip coupling, junction and wire at shunt1 or shunt2. Wiring R is
* the extracted resistance added to the switch's Ron, port to port through
* the on switch.
*
*   element      state       MIM        Coff   wiring   value              switch                  Ron    wiring R   resonance
*   series       high-pass   470 + 69   17     42.6     C' 599, 90 % MIM   xmh 62.92u ng=13 on     9.96   1.30       18.6 GHz
*   series       low-pass                               L 113 pH           xms 131.04u ng=26 on    4.76   0.72
*   port shunt   high-pass   75, 89     8      16.2     C 28, 30           xma off
*   port shunt   low-pass    75, 89                     C 75, 89           xma 57.2u ng=11 on      10.91  1.42
*
* The series junctions and wiring to vss sit at series1 and series2 (10 and
* 16 fF of wiring), with 9 fF more at balance and 18 fF of xmh strip coupling
* from balance to series2. xms and xma are wider than the schematic first
* needed, because the extracted wiring adds 13 to 15 % to every Ron and the
* low-pass state carries two of them.

.subckt bit22_core in out series1 series2 balance shunt1 shunt2 ground1 ground2 hp lp vss

* Every switch carries pre_layout=0 to match the extracted device. The core
* is drawn, so its wiring and finger coupling come from the extraction and
* no capacitive estimate is kept here.

* series arm, low-pass switch
xms   series1  gs   series2  vss  sg13_lv_nmos  w=131.04u  l=0.13u  ng=26  pre_layout=0  ; 4.8 ohm, sized with its wiring to hold the low-pass loss level with high-pass
xrs   lp       gs   vss           rppd      w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xcb   series1  series2            cap_cmim  w=6.735u  l=6.735u  ; 69 fF of C', across xms

* series arm, high-pass switch
* xmh is narrow on purpose. Its Ron in series with xcs gives the high-pass
* state the loss that xms gives the low-pass state, and both follow Ron over
* the corners.
xcs   series1  balance            cap_cmim  w=17.645u  l=17.645u  ; 470 fF of C', centres the shift on the extracted core
xmh   balance  gh   series2  vss  sg13_lv_nmos  w=62.92u  l=0.13u  ng=13  pre_layout=0  ; 10.0 ohm, high-pass loss against xms
xrh   hp       gh   vss           rppd      w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xrb   balance  vss  vss           rppd      w=0.5u  l=22u    b=0     ; DC return of balance while xmh is off, 10 kohm or more

* port shunt at in
xca1  in       shunt1             cap_cmim  w=7.025u  l=7.025u  ; 75 fF, low-pass shunt C
xma1  shunt1   ga1  ground1  vss  sg13_lv_nmos  w=57.2u  l=0.13u  ng=11  pre_layout=0  ; 10.9 ohm, off it leaves 27 fF under xca1 with its strips
xra1  lp       ga1  vss           rppd      w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xrd1  shunt1   vss  vss           rppd      w=0.5u  l=22u    b=0     ; DC return of shunt1 in high-pass

* port shunt at out
xca2  out      shunt2             cap_cmim  w=7.67u  l=7.67u  ; 89 fF, low-pass shunt C, larger than xca1 for the out port's match
xma2  shunt2   ga2  ground2  vss  sg13_lv_nmos  w=57.2u  l=0.13u  ng=11  pre_layout=0  ; as xma1
xra2  lp       ga2  vss           rppd      w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xrd2  shunt2   vss  vss           rppd      w=0.5u  l=22u    b=0     ; DC return of shunt2 in high-pass

.ends bit22_core
