* ============================================================================
*  bit45_core.spice        45 degree embedded-switch bit, switches and MIMs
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
* Realised split at tt (fF, pH, ohm). The series C' holds xcs, xcb and the
* off capacitance of xms, and its resonance with the series inductance
* (leads included) is given at the wcs MIM corner.
*
*   element      state       MIM        Coff   junction   value                switch                Ron    resonance
*   series       high-pass   334        12     22 x 2     C' 345, 97 % MIM     xmh 32.69u ng=7 on    19.0   17.3 GHz
*   series       low-pass                                 L 224 pH             xms 89.28u ng=18 on   7.0
*   port shunt   high-pass   128, 148   11     22         C 28, 29, 78 % MIM   xma off
*   port shunt   low-pass    128, 148                     C 128, 148           xma 86.19u ng=17 on   7.2
*
* The series junctions sit at series1 and series2 in both states, with
* 8 fF more at balance and series2 from xmh. The port shunt's high-pass C is
* xca in series with the off xma, its junction and wire.

.subckt bit45_core in out series1 series2 ground1 ground2 hp lp vss

* series arm, low-pass switch
xms   series1  gs   series2  vss  sg13_lv_nmos  w=89.28u  l=0.13u  ng=18  pre_layout=0  ; 7.0 ohm, sets the low-pass series loss
xrs   lp       gs   vss           rppd      w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xcb   series1  series2            cap_cmim  w=6.575u  l=6.575u  ; 66 fF of C', across xms

* series arm, high-pass switch
* xmh is narrow on purpose. Its Ron in series with xcs gives the high-pass
* state the loss that xms gives the low-pass state, and both follow Ron over
* the corners.
xcs   series1  balance            cap_cmim  w=13.305u  l=13.305u  ; 268 fF of C'
xmh   balance  gh   series2  vss  sg13_lv_nmos  w=32.69u  l=0.13u  ng=7  pre_layout=0  ; 19.0 ohm, high-pass loss against xms
xrh   hp       gh   vss           rppd      w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xrb   balance  vss  vss           rppd      w=0.5u  l=22u    b=0     ; DC return of balance while xmh is off, 10 kohm or more

* port shunt at in
xca1  in       shunt1             cap_cmim  w=9.19u  l=9.19u  ; 128 fF, low-pass shunt C
xma1  shunt1   ga1  ground1  vss  sg13_lv_nmos  w=86.19u  l=0.13u  ng=17  pre_layout=0  ; 7.2 ohm, off it leaves 33 fF under xca1
xra1  lp       ga1  vss           rppd      w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xrd1  shunt1   vss  vss           rppd      w=0.5u  l=22u    b=0     ; DC return of shunt1 in high-pass

* port shunt at out
xca2  out      shunt2             cap_cmim  w=9.89u  l=9.89u  ; 148 fF, low-pass shunt C
xma2  shunt2   ga2  ground2  vss  sg13_lv_nmos  w=86.19u  l=0.13u  ng=17  pre_layout=0  ; 7.2 ohm, off it leaves 33 fF under xca2
xra2  lp       ga2  vss           rppd      w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xrd2  shunt2   vss  vss           rppd      w=0.5u  l=22u    b=0     ; DC return of shunt2 in high-pass

* wire loads
* TopMetal2 straps 6 um wide, about 0.1 fF per um of length
cwin   in       vss  4f  ; estimate, 40 um port strap to xca1 and the inductor pads
cwout  out      vss  4f  ; estimate, as cwin
cws1   series1  vss  3f  ; estimate, 30 um from xls1 to xms, xcs and xcb
cws2   series2  vss  3f  ; estimate, 30 um from xms, xmh and xcb to xls2
cwb    balance  vss  3f  ; estimate, 30 um from xcs to xmh
cwp1   shunt1   vss  3f  ; estimate, 30 um from xca1 to xma1
cwp2   shunt2   vss  3f  ; estimate, as cwp1

.ends bit45_core
