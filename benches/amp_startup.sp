Lasquad gain stage start-up from a supply ramp
* ============================================================================
*  amp_startup.sp          supply current after vdd ramps of 1 and 100 us
* ============================================================================
* en is tied to vdd through 1 kohm, so the reference sees the supply and en
* rise together. Each record runs 6 us past the end of its ramp, and its
* last 0.2 us sets the final current.

.include spice/lasquad_amp.spice

.option method=gear reltol=1e-4
.param ramp=1u

* RF ports as 50 ohm terminations
rport1  rfin   0  50
rport2  rfout  0  50

ren  vdd  en  1k

vdd  vdd  0  dc 0  pwl(0 0  {ramp} {vdd})

xdut  rfin rfout en vdd 0 lasquad_amp

.control
set wr_singlescale
set wr_vecnames
save i(vdd)
tran 1n 7u 0 5n
wrdata startup_1us.txt i(vdd)

alterparam ramp=100u
reset
save i(vdd)
tran 10n 106u 0 20n
wrdata startup_100us.txt i(vdd)
.endc

.end
