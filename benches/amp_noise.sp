Lasquad gain stage noise figure estimate
* ============================================================================
*  amp_noise.sp            input-referred noise of the stage at 12.2 GHz
* ============================================================================
* The figure is an estimate from .noise with the stage's device models and
* lumped inductor losses. KLU is left off, since it breaks .noise.

.include spice/lasquad_amp.spice

* 50 ohm source and load
vsrc   src    0      dc 0  ac 1
rsrc   src    rfin   50
rload  rfout  0      50

* en through 50 ohm
ven  sen  0  {vdd}
ren  sen  en  50

vdd  vdd  0  {vdd}

xdut  rfin rfout en vdd 0 lasquad_amp

.control
noise v(rfout) vsrc lin 1 12.2e9 12.2e9
setplot noise1
print inoise_spectrum > noise.txt
.endc

.end
