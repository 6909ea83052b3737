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
* Realised split at tt (fF, pH, ohm). The series C' holds xcs, xcb and the
* off capacitance of xms, and its resonance with the series inductance
* (leads included) is given at the wcs MIM corner.
*
*   element      state       MIM      Coff   junction   value                switch                Ron    resonance
*   series       high-pass   720      13     25 x 2     C' 733, 98 % MIM     xmh 62.92u ng=13 on   9.9    16.7 GHz
*   series       low-pass                               L 112 pH             xms 98.4u ng=20 on    6.3
*   port shunt   high-pass   74, 78   7      13         C 17, 18, 77 % MIM   xma off
*   port shunt   low-pass    74, 78                     C 74, 78             xma 51.3u ng=10 on    12.1
*
* The series junctions sit at series1 and series2 in both states, with
* 16 fF more at balance and series2 from xmh. The port shunt's high-pass C is
* xca in series with the off xma, its junction and wire.

.subckt bit22_core in out series1 series2 ground1 ground2 hp lp vss

* series arm, low-pass switch
xms   series1  gs   series2  vss  sg13_lv_nmos  w=98.4u  l=0.13u  ng=20  pre_layout=0  ; 6.3 ohm, sets the low-pass series loss
xrs   lp       gs   vss           rppd      w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xcb   series1  series2            cap_cmim  w=7u  l=7u  ; 75 fF of C', across xms

* series arm, high-pass switch
* xmh is narrow on purpose. Its Ron in series with xcs gives the high-pass
* state the loss that xms gives the low-pass state, and both follow Ron over
* the corners.
xcs   series1  balance            cap_cmim  w=20.695u  l=20.695u  ; 646 fF of C'
xmh   balance  gh   series2  vss  sg13_lv_nmos  w=62.92u  l=0.13u  ng=13  pre_layout=0  ; 9.9 ohm, high-pass loss against xms
xrh   hp       gh   vss           rppd      w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xrb   balance  vss  vss           rppd      w=0.5u  l=22u    b=0     ; DC return of balance while xmh is off, 10 kohm or more

* port shunt at in
xca1  in       shunt1             cap_cmim  w=6.96u  l=6.96u  ; 74 fF, low-pass shunt C
xma1  shunt1   ga1  ground1  vss  sg13_lv_nmos  w=51.3u  l=0.13u  ng=10  pre_layout=0  ; 12.1 ohm, off it leaves 20 fF under xca1
xra1  lp       ga1  vss           rppd      w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xrd1  shunt1   vss  vss           rppd      w=0.5u  l=22u    b=0     ; DC return of shunt1 in high-pass

* port shunt at out
xca2  out      shunt2             cap_cmim  w=7.16u  l=7.16u  ; 78 fF, low-pass shunt C
xma2  shunt2   ga2  ground2  vss  sg13_lv_nmos  w=51.3u  l=0.13u  ng=10  pre_layout=0  ; 12.1 ohm, off it leaves 20 fF under xca2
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

.ends bit22_core
