Lasquad static driver current in every word
* ============================================================================
*  idle.sp                 driver supply current through all 16 words
* ============================================================================
* The word counts from 0000 to 1111, one word every hold. A hold of 20 ns is
* over 15 gate time constants of the largest switch (0.76 ns for the 280 um
* series switch of the 180 degree bit at tt), so the current averaged over
* the last 5 ns of each word holds no gate-charging current.

.include spice/bit22.spice
.include spice/bit45.spice
.include spice/bit90.spice
.include spice/bit180.spice
.include spice/lasquad.spice

.option method=gear reltol=1e-4
.param hold=20n

* RF ports as 50 ohm terminations
rport1  rfin   0  50
rport2  rfout  0  50

* word pins through 50 ohm, 100 ps edges
vw0  s0  0  pulse(0 {vdd} {hold}    100p 100p {hold-100p}   {2*hold})
vw1  s1  0  pulse(0 {vdd} {2*hold}  100p 100p {2*hold-100p} {4*hold})
vw2  s2  0  pulse(0 {vdd} {4*hold}  100p 100p {4*hold-100p} {8*hold})
vw3  s3  0  pulse(0 {vdd} {8*hold}  100p 100p {8*hold-100p} {16*hold})
rw3  s3  b3  50
rw2  s2  b2  50
rw1  s1  b1  50
rw0  s0  b0  50

vdd  vdd  0  {vdd}

xdut  rfin rfout b3 b2 b1 b0 vdd 0 lasquad

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(b0) v(b1) v(b2) v(b3)
tran 20p 320n 0 100p
wrdata idle.txt i(vdd) v(b0) v(b1) v(b2) v(b3)
.endc

.end
