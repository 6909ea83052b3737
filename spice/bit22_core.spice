* ============================================================================
*  bit22_core.spice        22.5 degree embedded-switch bit, switches and MIMs
* ============================================================================
* One series switch shorts the centre MIM in the low-pass state, so a single
* Ron sits in the through path. In the high-pass state the two tap switches
* ground the tap inductors, which roughly resonate the junction capacitance
* of xm1 and leave a high shunt impedance.
*
* Realised split at 12.2 GHz, tt (fF)
*
*   arm      switch   width   MIM    Coff   C'     junction
*   centre   xm1      200u    832    38     870    52 at left, 52 at right
*   tap1     xm2      33u     -      6      6      9 at tap1
*   tap2     xm3      33u     -      6      6      9 at tap2

.subckt bit22_core left right tap1 tap2 hp lp vss

* centre arm
xm1   left  g1  right  vss  sg13_lv_nmos  w=200u  l=0.13u  ng=40   ; Ron 3.1 ohm, junction is most of the low-pass shunt C
xcs   left  right          cap_cmim      w=23.5u l=23.5u          ; with Coff cancels part of xl1 plus xl2 in the high-pass state
xrg1  lp    g1    vss      rppd          w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed

* tap arms
xm2   tap1  g2  vss    vss  sg13_lv_nmos  w=33u   l=0.13u  ng=8    ; matches xm3
xrg2  hp    g2    vss      rppd          w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed
xm3   tap2  g3  vss    vss  sg13_lv_nmos  w=33u   l=0.13u  ng=8    ; small, so the tap arms add little low-pass shunt C
xrg3  hp    g3    vss      rppd          w=0.5u  l=4.65u  b=0     ; 2.5 kohm gate feed

* wire loads
cwl   left   vss  3f                                                ; estimate, inductor feed
cwr   right  vss  3f                                                ; estimate, inductor feed
cwt1  tap1   vss  3f                                                ; estimate, inductor feed
cwt2  tap2   vss  3f                                                ; estimate, inductor feed

.ends bit22_core
