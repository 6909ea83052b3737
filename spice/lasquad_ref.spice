* ============================================================================
*  lasquad_ref.spice       PTAT bias reference with start-up and enable
* ============================================================================
* The core forces VBE(xq1) = VBE(xq2) + I*R with an error amplifier, so the
* current in each core leg is VT*ln(8)/R and the stage's transconductance
* holds over temperature. xm1 to xm3 and the amplifier's load run at one
* current density, and the drains of xm1 to xm3 sit near a VBE, so their
* channel-length modulation moves with vdd alike and cancels in the ratio.
*
* While disabled, kick is held at vdd and xmse opens the kick path, so the
* pull on pgate starts with the en edge rather than after xmw has charged
* kick. Once the tail runs, xmd holds kick near vss and the start-up leg
* carries only the pull-up current of xmw.

.subckt lasquad_ref ref en vdd vss

* enable inverter
xmi_p  disable  en       vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   ; drives gates only
xmi_n  disable  en       vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   ; as xmi_p

* delta-VBE core
* xq1 sits at the centre of a 3 by 3 array with the eight xq2 devices
* around it.
xq1    ptat_a   ptat_a   vss     vss  npn13G2  Nx=1                         ; one unit emitter, ratio 8 to xq2
xq2a   ptat_c   ptat_c   vss     vss  npn13G2  Nx=1                         ; eight unit emitters give VT*ln(8), 54 mV at 27 C
xq2b   ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xq2c   ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xq2d   ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xq2e   ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xq2f   ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xq2g   ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
xq2h   ptat_c   ptat_c   vss     vss  npn13G2  Nx=1
* xr is kept at the minimum width. Its contact heads (140 ohm) do not move
* with the res corner, which narrows the res spread of I_REF from 22.2 to
* 20.7 percent and leaves room for the MOS and hbt corners inside 0.25 mA
* +-10 percent. The length is the trim once the wiring to xr and the xq2
* emitters is extracted.
xr     ptat_b   ptat_c   vss     rppd  w=0.5u  l=4.075u b=0                 ; 2.23 kohm, 24.8 uA per leg

* PMOS sources
xm1    ptat_a   pgate    vdd     vdd  sg13_lv_pmos  w=10u   l=0.5u   ng=5   ; unit of 24.8 uA, 2 um fingers
xm2    ptat_b   pgate    vdd     vdd  sg13_lv_pmos  w=10u   l=0.5u   ng=5   ; as xm1
xm3    ref      pgate    vdd     vdd  sg13_lv_pmos  w=100u  l=0.5u   ng=50  ; ten units, 0.25 mA with 0.2 V of headroom at -40 C
xm4    tbias    pgate    vdd     vdd  sg13_lv_pmos  w=8u    l=0.5u   ng=4   ; 20 uA for the amplifier tail

* error amplifier
xma    pgate    ptat_a   otail   vss  sg13_lv_nmos  w=4u    l=1u     ng=2   ; 0.16 V across the pair at fs cold, 0.17 V on the tail at ss hot
xmb    oload    ptat_b   otail   vss  sg13_lv_nmos  w=4u    l=1u     ng=2   ; as xma
xml1   oload    oload    vdd     vdd  sg13_lv_pmos  w=8u    l=0.5u   ng=4   ; density of xm1, so balance falls at pgate
xml2   pgate    oload    vdd     vdd  sg13_lv_pmos  w=8u    l=0.5u   ng=4   ; as xml1
xmtb   tbias    tbias    vss     vss  sg13_lv_nmos  w=4u    l=1u     ng=2   ; diode for the 20 uA of xm4
xmt    otail    tbias    vss     vss  sg13_lv_nmos  w=8u    l=1u     ng=4   ; 40 uA tail slews pgate back after the kick

* start-up
xmkp   kick     en       vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   ; presets kick high while disabled
xmw    kick     disable  vdd     vdd  sg13_lv_pmos  w=0.5u  l=10u    ng=1   ; 1.7 uA pull-up at tt
xmd    kick     tbias    vss     vss  sg13_lv_nmos  w=2u    l=1u     ng=1   ; sinks 10 uA once running, well above xmw
xms    pgate    kick     kicks   vss  sg13_lv_nmos  w=0.5u  l=0.3u   ng=1   ; kick strength, sets the overshoot
xmse   kicks    en       vss     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; twice xms, so xms sets the pull

* power-down
xmpu   pgate    en       vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   ; static pull-ups and pull-downs, minimum size
xmto   tbias    disable  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmro   ref      disable  vss     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

.ends lasquad_ref
