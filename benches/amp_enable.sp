Lasquad gain stage settling after en rises
* ============================================================================
*  amp_enable.sp           12.2 GHz gain through the stage as en rises
* ============================================================================
* en rises at 20 ns with a 100 ps edge. The gain 100 ns later is held to
* that of the enabled stage's .sp, and the last 2 ns show whether anything
* but the tone remains. The -30 dBm tone starts at 110 ns, and the step is
* left to the integrator's error control with a 100 ps ceiling. At tt that
* read the gain 0.004 dB from a record at a fixed 2 ps step, in 24 s
* against 250 s.

.include spice/lasquad_amp.spice

.option method=trap reltol=1e-4
.csparam Rbase=50
.param held=0

* RF ports, -30 dBm available
vport1  rfin   0  dc 0  ac 1  portnum 1  z0 50  sin(0 {sqrt(8*50*1e-6)} 12.2e9 110n)
vport2  rfout  0  dc 0  ac 1  portnum 2  z0 50

* demodulation reference, a copy of the port EMF
vlo  src  0  sin(0 {sqrt(8*50*1e-6)} 12.2e9 110n)

* en through 50 ohm
ven  sen  0  dc {held*vdd}  pwl(0 0  20n 0  20.1n {vdd})
ren  sen  en  50

vdd  vdd  0  {vdd}

xdut  rfin rfout en vdd 0 lasquad_amp

.control
set wr_singlescale
set wr_vecnames
alterparam held=1
reset
sp lin 1 12.2e9 12.2e9
wrs2p enable.s2p

alterparam held=0
reset
save v(src) v(rfout) v(en)
tran 2p 124n 0 100p
wrdata enable.txt v(src) v(rfout) v(en)
.endc

.end
