* ============================================================================
*  lasquad_amp_core.spice  gain stage core, bias reference and mirror
* ============================================================================
* The mirror runs at about 24 times less current than xq1 at tt on one
* tenth of its emitter area, and xre2 carries the difference in current
* density. xrb2 sits in the diode loop of xq2 at 63 times xrb, so the
* mirror's base drop exceeds that of xq1 and the ratio rises as beta falls.
* Beta falls from about 800 at tt to 240 at 105 C with hbt wcs, where the
* gain is shortest, so the stage draws 5.9 mA at tt and 6.9 mA at ss_hot.
* With xrb2 at 21 times xrb the ratio fell with temperature and the hot
* corners lost gain, since gm = Ic/VT.

.subckt lasquad_amp_core input rfout collector emitter en vdd vss

* ----------------------------------------------------------------------------
*  Gain stage
* ----------------------------------------------------------------------------

* RF device
* xrstop holds mu at 1.05 or more up to 40 GHz even with no inductance in
* the emitter's ground return. Without it, mu fell below 1 between 30 and
* 55 GHz with no inductance there and reached only 1.05 with 10 pH.
xq1   collector  base_device  emitter_device  vss  npn13G2  Nx=10 ; 5.5 mA at 0.55 mA an emitter, fT 260 GHz, rb 12 ohm
xrstop base      base_device  vss  rppd  w=19.85u  l=0.5u  b=0    ; 10 ohm base stopper
xre   emitter_device  emitter  vss  rppd  w=50.9u  l=0.5u  b=0    ; 3.9 ohm, with re and the device's own 2.9 ohm gives gm near 85 mS

* shunt feedback
xrf   base       feedback  vss  rppd  w=2u  l=2.1u   b=0          ; 306 ohm, sets the gain near 10 dB and the input near 50 ohm
xcf   feedback   collector      cap_cmim  w=36.51u  l=36.51u      ; 2 pF, 6.5 ohm at 12.2 GHz, keeps the collector's DC off the base

* DC blocks
* Both blocks are sized so that at 1 GHz each port still sees the stage's
* own resistors through them. Smaller blocks match equally well at 12.2 GHz
* but leave the ports nearly lossless there, and mu falls to 1.
xcin  input      base           cap_cmim  w=40.82u  l=40.82u      ; 2.5 pF, with the series input inductor sets the input match
xcout collector  rfout          cap_cmim  w=55u     l=55u         ; 4.5 pF, with the load inductor sets the output match

* bias mirror
xq2   iref       mirror_base  mirror_emitter  vss  npn13G2  Nx=1  ; one tenth of xq1's emitter area at I_REF
xre2  mirror_emitter  vss  vss  rppd  w=2u  l=0.68u  b=0          ; 123 ohm with 14 ohm of wiring, ratio 24 at tt
xrb2  iref       mirror_base  vss  rppd  w=0.5u  l=250u    b=0    ; 127 kohm, 63 times xrb
xcb   iref       vss            cap_cmim  w=25.82u  l=25.82u      ; 1 pF, grounds the feed at RF and filters the mirror's noise
xrb   iref       base      vss  rppd  w=0.5u  l=3.62u  b=0        ; 2 kohm base feed, 40 times Z0 across the input

* supply decoupling
xcd   vdd        vss            cap_cmim  w=36.51u  l=36.51u      ; 2 pF, returns the load inductor's RF current at the stage

* ----------------------------------------------------------------------------
*  Bias reference
* ----------------------------------------------------------------------------
* An error amplifier forces VBE(xref_q1) = VBE(xref_q2) + I*R, so each leg
* carries VT*ln(8)/R and the stage's transconductance holds over
* temperature. xref_m1 to xref_m3 and the amplifier's load run at one
* current density, and their drains sit near a VBE, so their channel-length
* modulation moves with vdd alike and cancels in the ratio.
*
* While disabled, kick is held at vdd and xref_mse opens the kick path, so
* the pull on pgate starts with the en edge rather than after xref_mw has
* charged kick. Once the tail runs, xref_md holds kick near vss and the
* start-up leg carries only the pull-up current of xref_mw.

* enable inverter
xref_mi_p   disable  en       vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   ; drives gates only
xref_mi_n   disable  en       vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   ; as xref_mi_p

* delta-VBE core
* xref_q1 sits at the centre of a 3 by 3 array with the eight xref_q2
* devices around it.
xref_q1     ptat_a   ptat_a   vss     vss  npn13G2  Nx=1                         ; one unit emitter, ratio 8 to xref_q2
xref_q2a    ptat_c   ptat_c   vss     vss  npn13G2  Nx=1                         ; eight unit emitters give VT*ln(8), 54 mV at 27 C
xref_q2b    ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2c    ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2d    ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2e    ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2f    ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2g    ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2h    ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
* xref_r is kept at the minimum width. Its contact heads (140 ohm) do not move
* with the res corner, which narrows the res spread of I_REF from 22.2 to
* 20.7 percent and leaves room for the MOS and hbt corners inside 0.25 mA
* +-10 percent. The length is the trim once the wiring to xref_r and the
* xref_q2 emitters is extracted.
xref_r      ptat_b   ptat_c   vss     rppd  w=0.5u  l=4.075u b=0                 ; 2.23 kohm, 24.8 uA per leg

* PMOS sources
xref_m1     ptat_a   pgate    vdd     vdd  sg13_lv_pmos  w=10u   l=0.5u   ng=5   ; unit of 24.8 uA, 2 um fingers
xref_m2     ptat_b   pgate    vdd     vdd  sg13_lv_pmos  w=10u   l=0.5u   ng=5   ; as xref_m1
xref_m3     iref     pgate    vdd     vdd  sg13_lv_pmos  w=100u  l=0.5u   ng=50  ; ten units, 0.25 mA with 0.2 V of headroom at -40 C
xref_m4     tbias    pgate    vdd     vdd  sg13_lv_pmos  w=8u    l=0.5u   ng=4   ; 20 uA for the amplifier tail

* error amplifier
xref_ma     pgate    ptat_a   otail   vss  sg13_lv_nmos  w=4u    l=1u     ng=2   ; 0.16 V across the pair at fs cold, 0.17 V on the tail at ss hot
xref_mb     oload    ptat_b   otail   vss  sg13_lv_nmos  w=4u    l=1u     ng=2   ; as xref_ma
xref_ml1    oload    oload    vdd     vdd  sg13_lv_pmos  w=8u    l=0.5u   ng=4   ; density of xref_m1, so balance falls at pgate
xref_ml2    pgate    oload    vdd     vdd  sg13_lv_pmos  w=8u    l=0.5u   ng=4   ; as xref_ml1
xref_mtb    tbias    tbias    vss     vss  sg13_lv_nmos  w=4u    l=1u     ng=2   ; diode for the 20 uA of xref_m4
xref_mt     otail    tbias    vss     vss  sg13_lv_nmos  w=8u    l=1u     ng=4   ; 40 uA tail slews pgate back after the kick

* start-up
xref_mkp    kick     en       vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   ; presets kick high while disabled
xref_mw     kick     disable  vdd     vdd  sg13_lv_pmos  w=0.5u  l=10u    ng=1   ; 1.7 uA pull-up at tt
xref_md     kick     tbias    vss     vss  sg13_lv_nmos  w=2u    l=1u     ng=1   ; sinks 10 uA once running, well above xref_mw
xref_ms     pgate    kick     kicks   vss  sg13_lv_nmos  w=0.5u  l=0.3u   ng=1   ; kick strength, sets the overshoot
xref_mse    kicks    en       vss     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; twice xref_ms, so xref_ms sets the pull

* power-down
xref_mpu    pgate    en       vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   ; static pull-ups and pull-downs, minimum size
xref_mto    tbias    disable  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xref_mro    iref     disable  vss     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

.ends lasquad_amp_core
