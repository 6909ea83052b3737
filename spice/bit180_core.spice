* ============================================================================
*  bit180_core.spice       180 degree embedded-switch bit, switches and MIMs
* ============================================================================

* Realised split per arm at tt (capacitance in fF, Ron in ohm, resonance in
* GHz at the wcs MIM corner). C' is the MIM, the switch Coff and the finger
* fringe. The junction is the sum of both terminals of the arm's switches.
*
*   arm            MIM    Coff   fringe  C'     MIM share  junction  winding  switch       Ron   resonance
*   series (2)     147.1   10.5    2.4   160.0    92 %      20.8      20.4    80u ng=16     7.8  16.4
*   end shunt (2)   51.7    9.2    2.1    63.0    82 %      18.2      27.0    70u ng=14     8.9  16.4
*   middle shunt    68.1   11.8    2.7    82.5    82 %      23.5      23.1    2 x 45u ng=9  6.9  16.6

.subckt bit180_core in out series1 series2 shunt1 shunt2 shunt_mid hp lp vss

* Every switch carries pre_layout=0 to match the extracted device. The cf
* capacitors stand in for the drawn finger fringe at 0.03 fF per um of width.

* series arms, on in low-pass
xms1  series1   gs1  mid       vss  sg13_lv_nmos  w=80u  l=0.13u  ng=16  pre_layout=0  ; 7.8 ohm, kept narrow for its junction load on mid
xms2  series2   gs2  mid       vss  sg13_lv_nmos  w=80u  l=0.13u  ng=16  pre_layout=0  ; mirror of xms1
xrs1  lp        gs1  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.37 ns at ss_hot
xrs2  lp        gs2  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.37 ns at ss_hot
xcs1  series1   mid                      cap_cmim  w=9.85u  l=9.85u  ; 147 fF of the 160 fF C'
xcs2  series2   mid                      cap_cmim  w=9.85u  l=9.85u  ; mirror of xcs1
cfs1  series1   mid                      2.4f  ; estimate, finger fringe
cfs2  series2   mid                      2.4f  ; estimate, finger fringe

* end shunt arms, on in high-pass
* Each arm is turned round: C' sits at the port and the inductor goes from
* shunt1 to vss, so its winding and the source junction lie across the
* inductor and not inside C'.
xme1  in        ge1  shunt1    vss  sg13_lv_nmos  w=70u  l=0.13u  ng=14  pre_layout=0  ; 8.9 ohm, 11 fF of C' from the switch
xme2  out       ge2  shunt2    vss  sg13_lv_nmos  w=70u  l=0.13u  ng=14  pre_layout=0  ; mirror of xme1
xre1  hp        ge1  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.32 ns at ss_hot
xre2  hp        ge2  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.32 ns at ss_hot
xce1  in        shunt1                   cap_cmim  w=5.82u  l=5.82u  ; 52 fF of the 63 fF C'
xce2  out       shunt2                   cap_cmim  w=5.82u  l=5.82u  ; mirror of xce1
cfe1  in        shunt1                   2.1f  ; estimate, finger fringe
cfe2  out       shunt2                   2.1f  ; estimate, finger fringe

* middle shunt arm, on in high-pass
* Turned round like the end arms and split into equal halves, one either
* side of the signal axis.
xmm1  mid       gm1  shunt_mid vss  sg13_lv_nmos  w=45u  l=0.13u  ng=9   pre_layout=0  ; 13.8 ohm, 6.9 ohm as a pair
xmm2  mid       gm2  shunt_mid vss  sg13_lv_nmos  w=45u  l=0.13u  ng=9   pre_layout=0  ; mirror of xmm1
xrm1  hp        gm1  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.21 ns at ss_hot
xrm2  hp        gm2  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.21 ns at ss_hot
xcm1  mid       shunt_mid                cap_cmim  w=4.71u  l=4.71u  ; half of the 68 fF MIM share
xcm2  mid       shunt_mid                cap_cmim  w=4.71u  l=4.71u  ; mirror of xcm1
cfm1  mid       shunt_mid                1.3f  ; estimate, finger fringe
cfm2  mid       shunt_mid                1.3f  ; estimate, finger fringe

* DC returns
* In low-pass every shunt switch is off and the ports, series nodes and mid
* have no other path to vss. 11.3 kohm each at tt, 10.2 kohm at bcs.
xrd1  in        vss  vss       rppd  w=0.5u  l=22u    b=0  ; 10 kohm or more at every corner
xrd2  out       vss  vss       rppd  w=0.5u  l=22u    b=0  ; as xrd1

* wire loads
cw1   in        vss  2.5f  ; estimate, 30 um TopMetal2 pin strap at 0.08 fF/um
cw2   out       vss  2.5f  ; estimate, 30 um TopMetal2 pin strap at 0.08 fF/um
cw3   series1   vss  2.2f  ; estimate, 20 um TopMetal1 strap at 0.11 fF/um
cw4   series2   vss  2.2f  ; estimate, 20 um TopMetal1 strap at 0.11 fF/um
cw5   shunt1    vss  1.6f  ; estimate, 15 um TopMetal1 strap at 0.11 fF/um
cw6   shunt2    vss  1.6f  ; estimate, 15 um TopMetal1 strap at 0.11 fF/um
cw7   mid       vss  3.3f  ; estimate, 40 um TopMetal2 strap at 0.08 fF/um
cw8   shunt_mid vss  3.3f  ; estimate, 30 um TopMetal1 strap at 0.11 fF/um

.ends bit180_core
