* ============================================================================
*  bit180_core.spice       180 degree embedded-switch bit, switches and MIMs
* ============================================================================

* Realised split per arm at 12.2 GHz, tt (capacitance in fF)
*
*   arm             switch            Ron (ohm)  MIM    Coff   fringe  C'     junction
*   series (2)      280u ng=56        2.2        156.2  36.1   8.4     200.7  69.9 at in, 71.6 at series1
*   end shunt (2)   54u ng=12         11.6       31.1   7.1    1.6     53.7   13.9, inside C'
*   middle shunt    2 x 104u ng=20    3.0        96.6   27.3   6.2     182.4  52.3, inside C'
*
* The shunt switches have their sources on vss, so the drain junction is
* counted inside C' and the source junction is shorted.

.subckt bit180_core in out series1 series2 shunt1 shunt2 shunt_mid hp lp vss

* Every switch carries pre_layout=0 to match the extracted device. Extraction
* adds the drawn finger fringe in place of the pre-layout overlap allowance, so
* the cf capacitors hold an estimate of it at 0.03 fF per um of width.

* series arms, on in low-pass
xms1  in   gs1  series1  vss  sg13_lv_nmos  w=280u  l=0.13u  ng=56  pre_layout=0   ; 2.2 ohm keeps the low-pass loss near the high-pass loss
xms2  out  gs2  series2  vss  sg13_lv_nmos  w=280u  l=0.13u  ng=56  pre_layout=0   ; mirror of xms1
xrs1  lp   gs1  vss      rppd           w=0.5u  l=4.65u  b=0
xrs2  lp   gs2  vss      rppd           w=0.5u  l=4.65u  b=0
xcs1  in   series1       cap_cmim       w=10.15u  l=10.15u          ; 156 fF, C' of 201 fF with Coff and fringe
xcs2  out  series2       cap_cmim       w=10.15u  l=10.15u          ; mirror of xcs1
cfs1  in   series1  8.4f                                            ; estimate, finger fringe of xms1
cfs2  out  series2  8.4f                                            ; estimate, finger fringe of xms2

* end shunt arms, on in high-pass
xme1  shunt1  gh1  vss  vss  sg13_lv_nmos  w=54u  l=0.13u  ng=12  pre_layout=0     ; switch gives 23 fF of the 54 fF C'
xme2  shunt2  gh2  vss  vss  sg13_lv_nmos  w=54u  l=0.13u  ng=12  pre_layout=0     ; mirror of xme1
xre1  hp      gh1  vss       rppd           w=0.5u  l=4.65u  b=0
xre2  hp      gh2  vss       rppd           w=0.5u  l=4.65u  b=0
xce1  shunt1  vss            cap_cmim       w=4.5u  l=4.5u                ; 31 fF completes C'
xce2  shunt2  vss            cap_cmim       w=4.5u  l=4.5u                ; mirror of xce1
cfe1  shunt1  vss  1.6f                                                   ; estimate, finger fringe of xme1
cfe2  shunt2  vss  1.6f                                                   ; estimate, finger fringe of xme2

* middle shunt arm, on in high-pass
* The middle switch and MIM are split into equal halves, one either side of
* the signal axis, so that the layout stays mirrored.
xmm1  shunt_mid  gh3  vss  vss  sg13_lv_nmos  w=104u  l=0.13u  ng=20  pre_layout=0   ; 6.0 ohm, 3.0 ohm and 86 fF of C' as a pair
xmm2  shunt_mid  gh4  vss  vss  sg13_lv_nmos  w=104u  l=0.13u  ng=20  pre_layout=0   ; mirror of xmm1
xrm1  hp         gh3  vss       rppd           w=0.5u  l=4.65u  b=0
xrm2  hp         gh4  vss       rppd           w=0.5u  l=4.65u  b=0
xcm1  shunt_mid  vss            cap_cmim       w=5.62u  l=5.62u               ; 48 fF, half of the MIM share
xcm2  shunt_mid  vss            cap_cmim       w=5.62u  l=5.62u               ; mirror of xcm1
cfm1  shunt_mid  vss  3.1f                                                    ; estimate, finger fringe of xmm1
cfm2  shunt_mid  vss  3.1f                                                    ; estimate, finger fringe of xmm2

* wire loads
cw_in         in         vss  2f    ; estimate
cw_out        out        vss  2f    ; estimate
cw_series1    series1    vss  2f    ; estimate
cw_series2    series2    vss  2f    ; estimate
cw_shunt1     shunt1     vss  2f    ; estimate
cw_shunt2     shunt2     vss  2f    ; estimate
cw_shunt_mid  shunt_mid  vss  2f    ; estimate

.ends bit180_core
