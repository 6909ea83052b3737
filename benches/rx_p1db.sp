Lasquad channel input compression at 12.2 GHz
* ============================================================================
*  rx_p1db.sp              channel power sweep in word 0000
* ============================================================================
* Word 0000 loses within 0.02 dB of the shifter's lowest-loss word at tt, so
* the stage sees nearly the most drive there. The shifter itself compresses
* near +6 dBm, so the knee is the stage's. -20 dBm sets the small-signal
* gain, and -6 to 0 dBm spans the knee near -2 dBm. Each record runs 10 ns,
* in which the stage's bias settles to within 0.05 dB of its gain at 60 ns
* under drive.

.include spice/bit22.spice
.include spice/bit45.spice
.include spice/bit90.spice
.include spice/bit180.spice
.include spice/lasquad.spice
.include spice/lasquad_amp.spice
.include spice/lasquad_rx.spice

* KLU solves the extracted cores' wiring network about 30 percent faster.
.option klu method=gear reltol=1e-4
.param step=0
.param power={step-20}
.param amplitude={sqrt(8*50*1e-3*pwr(10, power/10))}

* 50 ohm source and load, available power in dBm
vsrc   src    0  sin(0 {amplitude} 12.2e9)
rsrc   src    rfin   50
rload  rfout  0      50

* word 0000 and en through 50 ohm
vword  sword  0  0
rw3    sword  b3  50
rw2    sword  b2  50
rw1    sword  b1  50
rw0    sword  b0  50
ven    sen    0  {vdd}
ren    sen    en  50

vdd  vdd  0  {vdd}

xdut  rfin rfout b3 b2 b1 b0 en vdd 0 lasquad_rx

.control
set wr_singlescale
set wr_vecnames
foreach offset 0 14 16 18 20
  alterparam step=$offset
  reset
  save v(src) v(rfout)
  tran 2p 10n 0 2p
  wrdata compression_0000_{$offset}.txt v(src) v(rfout)
end
.endc

.end
