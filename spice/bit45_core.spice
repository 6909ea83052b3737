* ============================================================================
*  bit45_core.spice        45 degree embedded-switch bit, switches and MIMs
* ============================================================================
* One series switch shorts the centre MIM in the low-pass state, so a single
* Ron sits in the through path. In the high-pass state the two tap switches
* ground the tap inductors, which roughly resonate the junction capacitance
* of xm1 and leave a high shunt impedance.
*
* Realised split at 12.2 GHz, tt (fF)
*
*   arm      switch   width   MIM    Coff   C'     junction
*   centre   xm1      200u    296    38     334    52 at left, 52 at right
*   tap1     xm2      59u     -      11     11     15 at tap1
*   tap2     xm3      59u     -      11     11     15 at tap2

.subckt bit45_core left right tap1 tap2 hp lp vss

* centre arm
xm1   left  g1  right  vss  sg13_lv_nmos  w=200u  l=0.13u  ng=40   ; Ron 3.1 ohm, junction is over half the low-pass shunt C
xcs   left  right          cap_cmim      w=14u   l=14u            ; with Coff cancels most of xl1 plus xl2 in the high-pass state
xrg1  lp    g1    vss      rppd          w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed

* tap arms
xm2   tap1  g2  vss    vss  sg13_lv_nmos  w=59u   l=0.13u  ng=14   ; matches xm3
xrg2  hp    g2    vss      rppd          w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xm3   tap2  g3  vss    vss  sg13_lv_nmos  w=59u   l=0.13u  ng=14   ; off capacitance with xl4 adds the rest of the low-pass shunt C
xrg3  hp    g3    vss      rppd          w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed

* wire loads
cwl   left   vss  3f                                                ; estimate, inductor feed
cwr   right  vss  3f                                                ; estimate, inductor feed
cwt1  tap1   vss  3f                                                ; estimate, inductor feed
cwt2  tap2   vss  3f                                                ; estimate, inductor feed

.ends bit45_core
