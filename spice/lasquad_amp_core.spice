* ============================================================================
*  lasquad_amp_core.spice  gain stage core, RF device and bias mirror
* ============================================================================
* The mirror runs at 21 times less current than xq1 on one tenth of its
* emitter area, so xre2 carries the difference in current density and the
* ratio holds against temperature with a PTAT reference. The base current
* of xq1 drops 15 to 70 mV across xrb over the HBT corners and temperature.
* xrb2 sits in the diode loop of xq2 at 21 times xrb, so that xq2 drops the
* same voltage and the ratio does not follow beta.

.subckt lasquad_amp_core input rfout collector emitter en vdd vss

* RF device
* xrstop keeps mu above 1 from 30 to 55 GHz when the emitter's ground return
* comes out shorter than its estimate. Without it the stage relies on about
* 10 pH of ground inductance for its stability there.
xq1   collector  base_device  emitter_device  vss  npn13G2  Nx=10 ; 5.3 mA at 0.53 mA an emitter, fT 255 GHz, rb 12 ohm
xrstop base      base_device  vss  rppd  w=19.85u  l=0.5u  b=0    ; 10 ohm base stopper
xre   emitter_device  emitter  vss  rppd  w=50.9u  l=0.5u  b=0    ; 3.9 ohm, with re and the device's own 2.9 ohm gives gm near 85 mS

* shunt feedback
xrf   base       feedback  vss  rppd  w=2u  l=1.92u  b=0          ; 282 ohm, sets the gain near 10 dB and the input near 50 ohm
xcf   feedback   collector      cap_cmim  w=36.51u  l=36.51u      ; 2 pF, 6.5 ohm at 12.2 GHz, keeps the collector's DC off the base

* DC blocks
* Both blocks are sized so that at 1 GHz each port still sees the stage's
* own resistors through them. Smaller blocks match equally well at 12.2 GHz
* but leave the ports nearly lossless there, and mu falls to 1.
xcin  input      base           cap_cmim  w=67.33u  l=67.33u      ; 6.8 pF, with the series input inductor sets the input match
xcout collector  rfout          cap_cmim  w=45u     l=45u         ; 3 pF, with the load inductor sets the output match

* bias mirror
xq2   iref       mirror_base  mirror_emitter  vss  npn13G2  Nx=1  ; one tenth of xq1's emitter area at I_REF
xre2  mirror_emitter  vss  vss  rppd  w=2u  l=1.44u  b=0          ; 220 ohm, makes up the density step so the ratio is 21
xrb2  iref       mirror_base  vss  rppd  w=0.5u  l=122.3u  b=0    ; 63 kohm, 21 times xrb
xcb   iref       vss            cap_cmim  w=36.51u  l=36.51u      ; 2 pF, grounds the feed at RF and filters the mirror's noise
xrb   iref       base      vss  rppd  w=0.5u  l=5.56u  b=0        ; 3 kohm base feed, 60 times Z0 across the input


* supply decoupling
xcd   vdd        vss            cap_cmim  w=36.51u  l=36.51u      ; 2 pF, returns the load inductor's RF current at the stage

* ---- reference (draft from lasquad_ref.spice) ----

* enable inverter
xref_mi_p  disable  en       vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xref_mi_n  disable  en       vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* delta-VBE core
* xq1 sits at the centre of a 3 by 3 array with the eight xq2 devices
* around it.
xref_q1  ptat_a   ptat_a   vss     vss  npn13G2  Nx=1                         ; one unit emitter, ratio 8 to xq2
xref_q2a  ptat_c   ptat_c   vss     vss  npn13G2  Nx=1                         ; eight unit emitters give VT*ln(8), 54 mV at 27 C
xref_q2b  ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2c  ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2d  ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2e  ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2f  ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2g  ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xref_q2h  ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
* xr is kept at the minimum width. Its contact heads (140 ohm) do not move
* with the res corner, which narrows the res spread of I_REF from 22.2 to
* 20.7 percent and leaves room for the MOS and hbt corners inside 0.25 mA
* +-10 percent. The length is the trim once the wiring to xr and the xq2
* emitters is extracted.
xref_r  ptat_b   ptat_c   vss     rppd  w=0.5u  l=4.075u b=0                 ; 2.23 kohm, 24.8 uA per leg

* PMOS sources
xref_m1  ptat_a   pgate    vdd     vdd  sg13_lv_pmos  w=10u   l=0.5u   ng=5   ; unit of 24.8 uA, 2 um fingers
xref_m2  ptat_b   pgate    vdd     vdd  sg13_lv_pmos  w=10u   l=0.5u   ng=5   ; as xm1
xref_m3  iref      pgate    vdd     vdd  sg13_lv_pmos  w=100u  l=0.5u   ng=50  ; ten units, 0.25 mA with 0.2 V of headroom at -40 C
xref_m4  tbias    pgate    vdd     vdd  sg13_lv_pmos  w=8u    l=0.5u   ng=4   ; 20 uA for the amplifier tail

* error amplifier
xref_ma  pgate    ptat_a   otail   vss  sg13_lv_nmos  w=4u    l=1u     ng=2   ; Vgs leaves 0.16 to 0.35 V for the tail over corners
xref_mb  oload    ptat_b   otail   vss  sg13_lv_nmos  w=4u    l=1u     ng=2   ; as xma
xref_ml1  oload    oload    vdd     vdd  sg13_lv_pmos  w=8u    l=0.5u   ng=4   ; density of xm1, so balance falls at pgate
xref_ml2  pgate    oload    vdd     vdd  sg13_lv_pmos  w=8u    l=0.5u   ng=4   ; as xml1
xref_mtb  tbias    tbias    vss     vss  sg13_lv_nmos  w=4u    l=1u     ng=2
xref_mt  otail    tbias    vss     vss  sg13_lv_nmos  w=8u    l=1u     ng=4   ; 40 uA tail slews pgate back after the kick

* start-up
xref_mkp  kick     en       vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   ; presets kick high while disabled
xref_mw  kick     disable  vdd     vdd  sg13_lv_pmos  w=0.5u  l=10u    ng=1   ; about 1 uA pull-up
xref_md  kick     tbias    vss     vss  sg13_lv_nmos  w=2u    l=1u     ng=1   ; sinks 10 uA once running, well above xmw
xref_ms  pgate    kick     kicks   vss  sg13_lv_nmos  w=0.5u  l=0.3u   ng=1   ; kick strength, sets the overshoot
xref_mse  kicks    en       vss     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* power-down
xref_mpu  pgate    en       vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xref_mto  tbias    disable  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xref_mro  iref      disable  vss     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

.ends lasquad_amp_core
