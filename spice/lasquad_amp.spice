* ============================================================================
*  lasquad_amp.spice       gain stage, core with its inductors
* ============================================================================
* ground scales the emitter's ground-return estimate, so that the match
* rows can be held with it at half again its value.

.subckt lasquad_amp rfin rfout en vdd vss ground=1

xcore  input  rfout  collector  emitter  en  vdd  vss  lasquad_amp_core

* input match
xlin   rfin      input_coil  vss  ind_q15  inductance=520p     ; tunes out the input capacitance of the feedback stage
llin   input_coil  input     25p   ; estimate, 50 um TopMetal2 lead at 0.5 pH/um

* collector load
xlc    load_coil  vdd        vss  ind_q15  inductance=900p     ; with xcout matches the collector to 50 ohm
llc    collector  load_coil  25p   ; estimate, 50 um TopMetal2 lead at 0.5 pH/um

* ground return
lgnd   emitter  vss  {20p*ground}   ; estimate, 40 um TopMetal1 strap at 0.5 pH/um

* port wire loads
cwire_in   rfin   vss  10f   ; estimate, half of the net from the shifter
cwire_out  rfout  vss  10f   ; estimate, half of the output net

.ends lasquad_amp
