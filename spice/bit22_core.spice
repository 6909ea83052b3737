* ============================================================================
*  bit22_core.spice       22.5 degree loaded-line bit, switches and MIMs
* ============================================================================
* Each end of the line is loaded by a fixed MIM and a tap arm. In hp the tap
* switch is on and the tap inductor pulls the end susceptance down; in lp the
* arm is C' in series with the tap inductor. The two states sit either side
* of about 90 degrees of line, so they share one image impedance and nearly
* one phase slope.
*
* Realised split per tap arm at tt (fF unless stated)
*
*   arm    MIM    Coff   junction   winding   C'     width   Ron        wcs res, even / odd
*   tap1   6.5    8.7    13.1 x 2   31.8      15.2   45u     13.8 ohm   16.5 / 19.8 GHz
*   tap2   6.5    8.7    13.1 x 2   31.8      15.2   45u     13.8 ohm   16.5 / 19.8 GHz
*
* Junction is per terminal, one at the line end and one at the tap node.
* The MIM is 43 percent of C'. The junction and winding at the tap node sit
* across the tap inductor, so they count in the resonance but not in C'.
* In the even mode the arm resonates with the tap inductor plus twice the
* shared return, in the odd mode with the tap inductor alone.
* The end MIMs xcf1 and xcf2 (216 fF) load both states alike.

.subckt bit22_core left right tap1 tap2 hp vss

* tap arm 1
xm1   left   g1    tap1  vss  sg13_lv_nmos  w=45u  l=0.13u  ng=9  ; Ron sets the hp loss against the lp loss
xrg1  hp     g1    vss        rppd      w=0.5u   l=4.65u   b=0    ; 2.5 kohm gate feed, tau 0.2 ns
xct1  left   tap1             cap_cmim  w=2.03u  l=2.03u          ; 6.5 fF, plate below the kit's 7 um minimum
xrb1  left   tap1  vss        rppd      w=1u     l=6.35u   b=0    ; 1.7 kohm, DC return of left and lp loss trim
xcf1  left   vss              cap_cmim  w=11.96u l=11.96u         ; 216 fF end load, sets the line's shunt C

* tap arm 2
xm2   right  g2    tap2  vss  sg13_lv_nmos  w=45u  l=0.13u  ng=9  ; as xm1
xrg2  hp     g2    vss        rppd      w=0.5u   l=4.65u   b=0    ; as xrg1
xct2  right  tap2             cap_cmim  w=2.03u  l=2.03u          ; as xct1
xrb2  right  tap2  vss        rppd      w=1u     l=6.35u   b=0    ; as xrb1
xcf2  right  vss              cap_cmim  w=11.96u l=11.96u         ; as xcf1

* wire loads
cwl   left   vss  4f   ; estimate, 30 um of 6 um TopMetal1 strap to MIM and switch
cwr   right  vss  4f   ; estimate, as cwl
cwt1  tap1   vss  3f   ; estimate, 20 um of 6 um TopMetal1 strap to the tap inductor
cwt2  tap2   vss  3f   ; estimate, as cwt1

.ends bit22_core
