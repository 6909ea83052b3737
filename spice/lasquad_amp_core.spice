* ============================================================================
*  lasquad_amp_core.spice  gain stage core, RF device and bias mirror
* ============================================================================
* The mirror runs at 22 times less current than xq1 on one tenth of its
* emitter area, so xre2 carries the difference in current density and the
* ratio holds against temperature with a PTAT reference. The base current
* of xq1 drops 3 to 55 mV across xrb over the HBT corners and temperature.
* xrb2 sits in the diode loop of xq2 at 21 times xrb, so that xq2 drops
* nearly the same voltage and the ratio does not follow beta.

.subckt lasquad_amp_core input rfout collector emitter iref en vdd vss

* RF device
* xrstop holds mu at 1.05 or more up to 40 GHz even with no inductance in
* the emitter's ground return. Without it, mu fell below 1 between 30 and
* 55 GHz with no inductance there and reached only 1.05 with 10 pH.
xq1   collector  base_device  emitter_device  vss  npn13G2  Nx=10 ; 5.5 mA at 0.55 mA an emitter, fT 260 GHz, rb 12 ohm
xrstop base      base_device  vss  rppd  w=19.85u  l=0.5u  b=0    ; 10 ohm base stopper
xre   emitter_device  emitter  vss  rppd  w=50.9u  l=0.5u  b=0    ; 3.9 ohm, with re and the device's own 2.9 ohm gives gm near 85 mS

* shunt feedback
xrf   base       feedback  vss  rppd  w=2u  l=1.92u  b=0          ; 282 ohm, sets the gain near 10 dB and the input near 50 ohm
xcf   feedback   collector      cap_cmim  w=36.51u  l=36.51u      ; 2 pF, 6.5 ohm at 12.2 GHz, keeps the collector's DC off the base

* DC blocks
* Both blocks are sized so that at 1 GHz each port still sees the stage's
* own resistors through them. Smaller blocks match equally well at 12.2 GHz
* but leave the ports nearly lossless there, and mu falls to 1.
xcin  input      base           cap_cmim  w=40.82u  l=40.82u      ; 2.5 pF, with the series input inductor sets the input match
xcout collector  rfout          cap_cmim  w=45u     l=45u         ; 3 pF, with the load inductor sets the output match

* bias mirror
xq2   iref       mirror_base  mirror_emitter  vss  npn13G2  Nx=1  ; one tenth of xq1's emitter area at I_REF
xre2  mirror_emitter  vss  vss  rppd  w=2u  l=1.40u  b=0          ; 215 ohm, makes up the density step so the ratio is 22
xrb2  iref       mirror_base  vss  rppd  w=0.5u  l=81.44u  b=0    ; 42 kohm, 21 times xrb
xcb   iref       vss            cap_cmim  w=25.82u  l=25.82u      ; 1 pF, grounds the feed at RF and filters the mirror's noise
xrb   iref       base      vss  rppd  w=0.5u  l=3.62u  b=0        ; 2 kohm base feed, 40 times Z0 across the input

* enable
xmp   enable_bar  en  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmn   enable_bar  en  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmoff iref  enable_bar  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ; 0.11 V on the mirror node with 0.3 mA of I_REF still flowing

* supply decoupling
xcd   vdd        vss            cap_cmim  w=36.51u  l=36.51u      ; 2 pF, returns the load inductor's RF current at the stage

.ends lasquad_amp_core
