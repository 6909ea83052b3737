* ============================================================================
*  bit180_core.spice       180 degree embedded-switch bit, switches and MIMs
* ============================================================================

* Realised split per arm at tt (capacitance in fF, resistance in ohm,
* resonance in GHz at the wcs MIM corner with the wrapper's lead and ground
* estimates). C' is the MIM, the switch Coff and the drain-to-source wiring
* of the drawn switch, whose Metal2-doubled strips carry about 0.29 fF per
* um of width. A shunt arm's C' also holds the drain junction, the inductor
* winding at the switch node and the strap there. The wiring is that of
* the core extracted with wire resistance (signoff run
* signoff/bit180_slice.toml) and the wire resistance that of make
* resistance. The MIMs below and the wrapper's inductors were re-centred
* on that extraction.
*
*   arm            MIM    Coff   wiring  C'     MIM share  junction  winding  switch         Ron   wire  resonance
*   series (2)     123.7   26.8   59.8   210.3    59 %      53.4      17.6    205u ng=41      3.0   0.48  16.1
*   end shunt (2)    8.8    9.8   22.3    90.6    10 %      19.5      26.9    75u ng=15       8.3   1.24  17.8
*   middle shunt     7.6   14.4   35.9   118.1     6 %      28.7      23.1    2 x 55u ng=11   5.7   0.89  18.3
*
* The shunt arms' MIM share is far below the series arms' because their
* junction, winding and strip wiring fill most of C'. The MIM corner
* therefore moves the shift by 4 to 5 degrees, negative at wcs and positive
* at bcs.
*
* Every switch sits in its own ptap ring, tied to vss through wide metal,
* so the junctions see a body held at vss within a few ohm.

.subckt bit180_core in out series1 series2 shunt1 shunt2 mid shunt_mid ground1 ground2 ground3 hp lp vss

* Every switch carries pre_layout=0 to match the extracted device. The core
* is drawn, so its wiring and finger fringe come from the extraction and no
* capacitive estimate is kept here.

* series arms, on in low-pass
xms1  series1   gs1  mid       vss  sg13_lv_nmos  w=205u  l=0.13u  ng=41  pre_layout=0  ; 3.0 ohm, 86 fF of C' from the switch and its strips
xms2  series2   gs2  mid       vss  sg13_lv_nmos  w=205u  l=0.13u  ng=41  pre_layout=0  ; mirror of xms1
xrs1  lp        gs1  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.94 ns at ss_hot
xrs2  lp        gs2  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.94 ns at ss_hot
xcs1  series1   mid                      cap_cmim  w=9.025u  l=9.025u  ; 124 fF of the 210 fF C'
xcs2  series2   mid                      cap_cmim  w=9.025u  l=9.025u  ; mirror of xcs1

* end shunt arms, on in high-pass
* The inductor sits at the port and the switch and MIM return to vss
* through their own ground port, so that the wrapper carries the ground
* inductance. The winding and junction at shunt1 take most of C', so the
* MIM share of the shunt arms is far below that of the series arms.
xme1  shunt1    ge1  ground1   vss  sg13_lv_nmos  w=75u  l=0.13u  ng=15  pre_layout=0  ; 8.3 ohm, 32 fF of C' from the switch and its strips
xme2  shunt2    ge2  ground2   vss  sg13_lv_nmos  w=75u  l=0.13u  ng=15  pre_layout=0  ; mirror of xme1
xre1  hp        ge1  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.34 ns at ss_hot
xre2  hp        ge2  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.34 ns at ss_hot
xce1  shunt1    ground1                  cap_cmim  w=2.37u  l=2.37u  ; 9 fF of the 91 fF C'
xce2  shunt2    ground2                  cap_cmim  w=2.37u  l=2.37u  ; mirror of xce1

* middle shunt arm, on in high-pass
* Built like the end arms and split into equal halves, one either side of
* the signal axis.
xmm1  shunt_mid gm1  ground3   vss  sg13_lv_nmos  w=55u  l=0.13u  ng=11  pre_layout=0  ; 11.3 ohm, 5.7 ohm as a pair
xmm2  shunt_mid gm2  ground3   vss  sg13_lv_nmos  w=55u  l=0.13u  ng=11  pre_layout=0  ; mirror of xmm1
xrm1  hp        gm1  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.25 ns at ss_hot
xrm2  hp        gm2  vss       rppd  w=0.5u  l=4.65u  b=0  ; 2.5 kohm, gate tau 0.25 ns at ss_hot
xcm1  shunt_mid ground3                  cap_cmim  w=1.545u  l=1.545u  ; half of the 7.6 fF MIM share
xcm2  shunt_mid ground3                  cap_cmim  w=1.545u  l=1.545u  ; mirror of xcm1

* DC returns
* In low-pass every shunt switch is off and the ports, series nodes, shunt
* nodes and mid have no other path to vss. 11.3 kohm each at tt, 10.2 kohm
* at bcs.
xrd1  in        vss  vss       rppd  w=0.5u  l=22u    b=0  ; 10 kohm or more at every corner
xrd2  out       vss  vss       rppd  w=0.5u  l=22u    b=0  ; as xrd1

.ends bit180_core
