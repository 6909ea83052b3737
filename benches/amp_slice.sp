Lasquad gain stage input match, drawn core
* ============================================================================
*  amp_slice.sp            stage input return loss across the band
* ============================================================================

.include spice/ind_q15.spice
.include spice/lasquad_amp.spice

.csparam Rbase=50

* RF ports
vport1  rfin   0  dc 0  ac 1  portnum 1  z0 50
vport2  rfout  0  dc 0  ac 1  portnum 2  z0 50

* en through 50 ohm
ven  sen  0  {vdd}
ren  sen  en  50

vdd  vdd  0  {vdd}

xdut  rfin rfout en vdd 0 lasquad_amp

.control
sp lin 21 11.7e9 12.7e9
let return_loss = -20*log10(abs(S_1_1))
let input_return_loss_db = vecmin(return_loss)
print input_return_loss_db
.endc

.end
