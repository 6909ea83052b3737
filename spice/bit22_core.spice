* ============================================================================
*  bit22_core.spice        22.5 degree loaded-line bit, switches and MIMs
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
*   tap1   10.8  7.1   10.1 x 2   37.3      17.9  38u    16.3 ohm  17.0 GHz
*   tap2   10.8  7.1   10.1 x 2   37.3      17.9  38u    16.3 ohm  17.0 GHz
*
* Junction is per terminal, one at the line end and one at the tap node.
* The MIM is 60 percent of C'. The junction and winding at the tap node sit
* across the tap inductor, so they count in the resonance but not in C'.
* The end MIMs xcf1 and xcf2 (225 fF) load both states alike.

.subckt bit22_core left right tap1 tap2 hp vss

* tap arm 1
xm1   left   g1    tap1  vss  sg13_lv_nmos  w=38u  l=0.13u  ng=8   ; Ron sets the hp loss against the lp loss
xrg1  hp     g1    vss        rppd      w=0.5u   l=4.65u   b=0    ; 2.5 kohm gate feed, tau 0.2 ns
xct1  left   tap1             cap_cmim  w=2.63u  l=2.63u          ; 10.8 fF, plate below the kit's 7 um minimum
xrb1  left   tap1  vss        rppd      w=1u     l=4.47u   b=0    ; 1.2 kohm, DC return of left and lp loss trim
xcf1  left   vss              cap_cmim  w=12.20u l=12.20u         ; 225 fF end load, sets the line's shunt C

* tap arm 2
xm2   right  g2    tap2  vss  sg13_lv_nmos  w=38u  l=0.13u  ng=8   ; as xm1
xrg2  hp     g2    vss        rppd      w=0.5u   l=4.65u   b=0    ; as xrg1
xct2  right  tap2             cap_cmim  w=2.63u  l=2.63u          ; as xct1
xrb2  right  tap2  vss        rppd      w=1u     l=4.47u   b=0    ; as xrb1
xcf2  right  vss              cap_cmim  w=12.20u l=12.20u         ; as xcf1

* wire loads
cwl   left   vss  4f   ; estimate, 30 um of 6 um TopMetal1 strap to MIM and switch
cwr   right  vss  4f   ; estimate, as cwl
cwt1  tap1   vss  3f   ; estimate, 20 um of 6 um TopMetal1 strap to the tap inductor
cwt2  tap2   vss  3f   ; estimate, as cwt1

.ends bit22_core
