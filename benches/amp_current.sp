Lasquad gain stage supply current, en low and high
* ============================================================================
*  amp_current.sp          supply current before and after en rises
* ============================================================================
* vdd is steady from time zero and en rises at 1 us, so the current with en
* low is the mean over 100 ns before the edge, taken from the transient, and
* the current with en high the mean over the last 100 ns.

.include spice/lasquad_amp.spice

.option method=gear reltol=1e-4

* RF ports as 50 ohm terminations
rport1  rfin   0  50
rport2  rfout  0  50

* en through 50 ohm, 100 ps edge
ven  sen  0  pwl(0 0  1u 0  1.0001u {vdd})
ren  sen  en  50

vdd  vdd  0  {vdd}

xdut  rfin rfout en vdd 0 lasquad_amp

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(en)
tran 1n 2u 0 5n
wrdata current.txt i(vdd) v(en)
.endc

.end
