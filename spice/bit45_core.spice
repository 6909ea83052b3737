* ============================================================================
*  bit45_core.spice        45 degree loaded-line bit, switches and MIMs
* ============================================================================
* Each end of the line is loaded by a fixed MIM and a tap arm. In hp the tap
* switch is on and the tap inductor pulls the end susceptance down; in lp the
* arm is C' in series with the tap inductor. The two states sit either side
* of about 90 degrees of line, so they share one image impedance and nearly
* one phase slope.
*
* Realised split per tap arm at tt (fF unless stated)
*
*   arm    MIM   Coff  junction   winding   C'    width  Ron       wcs res
*   tap1   16.4  19.6  27.8 x 2   26.3      36.0  105u   5.9 ohm   18.8 GHz
*   tap2   16.4  19.6  27.8 x 2   26.3      36.0  105u   5.9 ohm   18.8 GHz
*
* Junction is per terminal, one at the line end and one at the tap node.
* The MIM is 46 percent of C'. The junction and winding at the tap node sit
* across the tap inductor, so they count in the resonance but not in C'.
* The end MIMs xcf1 and xcf2 (247 fF) load both states alike.

.subckt bit45_core left right tap1 tap2 hp vss

* tap arm 1
xm1   left   g1    tap1  vss  sg13_lv_nmos  w=105u l=0.13u  ng=21  ; Ron sets the hp loss against the lp loss
xrg1  hp     g1    vss        rppd      w=0.5u   l=4.65u   b=0    ; 2.5 kohm gate feed, tau 0.5 ns
xct1  left   tap1             cap_cmim  w=3.25u  l=3.25u          ; 16.4 fF, plate below the kit's 7 um minimum
xrb1  left   tap1  vss        rppd      w=1u     l=3.29u   b=0    ; 0.9 kohm, DC return of left and lp loss trim
xcf1  left   vss              cap_cmim  w=12.79u l=12.79u         ; 247 fF end load, sets the line's shunt C

* tap arm 2
xm2   right  g2    tap2  vss  sg13_lv_nmos  w=105u l=0.13u  ng=21  ; as xm1
xrg2  hp     g2    vss        rppd      w=0.5u   l=4.65u   b=0    ; as xrg1
xct2  right  tap2             cap_cmim  w=3.25u  l=3.25u          ; as xct1
xrb2  right  tap2  vss        rppd      w=1u     l=3.29u   b=0    ; as xrb1
xcf2  right  vss              cap_cmim  w=12.79u l=12.79u         ; as xcf1

* wire loads
cwl   left   vss  4f   ; estimate, 30 um of 6 um TopMetal1 strap to MIM and switch
cwr   right  vss  4f   ; estimate, as cwl
cwt1  tap1   vss  3f   ; estimate, 20 um of 6 um TopMetal1 strap to the tap inductor
cwt2  tap2   vss  3f   ; estimate, as cwt1

.ends bit45_core
