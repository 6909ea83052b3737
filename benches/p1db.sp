Lasquad input compression at 12.2 GHz
* ============================================================================
*  p1db.sp                 power sweep in words 0000 and 1111
* ============================================================================

.include spice/bit22.spice
.include spice/bit45.spice
.include spice/bit90.spice
.include spice/bit180.spice
.include spice/lasquad.spice

* KLU solves the extracted cores' wiring network about 30 percent faster.
.option klu method=gear reltol=1e-4
.param word=0 step=0
.param power={step-10}
.param amplitude={sqrt(8*50*1e-3*pwr(10, power/10))}

* 50 ohm source and load, available power in dBm
vsrc   src    0  sin(0 {amplitude} 12.2e9)
rsrc   src    rfin   50
rload  rfout  0      50

* word pins through 50 ohm
vw3  s3  0  {word*vdd}
vw2  s2  0  {word*vdd}
vw1  s1  0  {word*vdd}
vw0  s0  0  {word*vdd}
rw3  s3  b3  50
rw2  s2  b2  50
rw1  s1  b1  50
rw0  s0  b0  50

vdd  vdd  0  {vdd}

xdut  rfin rfout b3 b2 b1 b0 vdd 0 lasquad

* -10 dBm sets the small-signal gain, and 0 to +12 dBm in 2 dB steps spans
* both knees (word 1111 near +6 dBm, 0000 near +10 dBm). Points above +12 dBm
* took 2 to 4 minutes each on the extracted cores and are left out.
.control
set wr_singlescale
set wr_vecnames
foreach state 0 1
  foreach offset 0 10 12 14 16 18 20 22
    alterparam word=$state
    alterparam step=$offset
    reset
    save v(src) v(rfout)
    tran 2p 3n 0 2p
    wrdata p1db_{$state}{$state}{$state}{$state}_{$offset}.txt v(src) v(rfout)
  end
end

* every node at +4 dBm in word 1111, for the off-switch swing
alterparam word=1
alterparam step=14
reset
save all
tran 2p 3n 0 2p
wrdata swing_1111.txt all
.endc

.end
