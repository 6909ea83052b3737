* ============================================================================
*  bit90_core.spice        90 degree embedded-switch bit, switches and MIMs
* ============================================================================
* Realised split at tt. C' is the MIM plus the switch Coff. Each series switch
* also hangs its junction on series1 or series2 and on middle, and the shunt
* switch hangs its junction on shunt, where it adds to C' in the lp state.
*
*   arm      MIM     Coff    junction      C'      switch              on in
*   series   219 fF  25 fF   34 fF x 2     244 fF  130u ng=26  4.8 ohm   lp
*   shunt     40 fF  10 fF   14 fF x 1      65 fF   55u ng=11  11 ohm    hp

.subckt bit90_core in out series1 series2 middle shunt hp lp vss

* series arm 1
xms1  series1  gs1  middle  vss  sg13_lv_nmos  w=130u   l=0.13u  ng=26   ; width capped by the junction load on middle
xcs1  series1  middle       cap_cmim  w=12.03u  l=12.03u          ; 219 fF, C' 244 fF with Coff
xrs1  lp       gs1  vss     rppd      w=0.5u    l=4.65u   b=0     ; 2.5 kohm, gate tau 0.6 ns

* series arm 2
xms2  series2  gs2  middle  vss  sg13_lv_nmos  w=130u   l=0.13u  ng=26   ; as xms1
xcs2  series2  middle       cap_cmim  w=12.03u  l=12.03u          ; as xcs1
xrs2  lp       gs2  vss     rppd      w=0.5u    l=4.65u   b=0     ; as xrs1

* shunt arm
xmp   shunt    gp   vss     vss  sg13_lv_nmos  w=55u    l=0.13u  ng=11   ; 11 ohm on, sets the hp loss to track the lp loss
xcp   shunt    vss          cap_cmim  w=5.1u    l=5.1u            ; 40 fF, C' 65 fF with Coff and junction
xrp   hp       gp   vss     rppd      w=0.5u    l=4.65u   b=0     ; 2.5 kohm, gate tau 0.3 ns

* wire loads
cwin    in       vss  2f   ; estimate, port strap
cwout   out      vss  2f   ; estimate, port strap
cws1    series1  vss  3f   ; estimate
cws2    series2  vss  3f   ; estimate
cwmid   middle   vss  5f   ; estimate, three inductor taps
cwsh    shunt    vss  3f   ; estimate

.ends bit90_core
