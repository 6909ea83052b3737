Lasquad gain stage match and stability
* ============================================================================
*  amp_sparams.sp          stage S-parameters, band and 0.1 to 40 GHz
* ============================================================================

.include spice/lasquad_amp.spice

.csparam Rbase=50
.param ground=1

* RF ports
vport1  rfin   0  dc 0  ac 1  portnum 1  z0 50
vport2  rfout  0  dc 0  ac 1  portnum 2  z0 50

* en through 50 ohm
ven  sen  0  {vdd}
ren  sen  en  50

vdd  vdd  0  {vdd}

xdut  rfin rfout en vdd 0 lasquad_amp ground={ground}

.control
sp lin 21 11.7e9 12.7e9
wrs2p stage.s2p
sp lin 400 0.1e9 40e9
wrs2p stage_wide.s2p

* the return-loss rows hold with the ground-return estimate at half again its value
alterparam ground=1.5
reset
sp lin 21 11.7e9 12.7e9
wrs2p stage_ground.s2p
.endc

.end
