Lasquad transient phase of a held word against its S-parameters
* ============================================================================
*  step_accuracy.sp        integrator phase offset by time step and method
* ============================================================================
* Word 1000 is held through the whole transient, so its phase over a window
* differs from its own .sp by the integrator's error alone. It has the
* longest group delay of the words that the settle benches load (123 ps at
* tt), and the offset grows with it. Each method and maximum step gets a
* fresh run from the same operating point.

.include spice/bit22.spice
.include spice/bit45.spice
.include spice/bit90.spice
.include spice/bit180.spice
.include spice/lasquad.spice
.include build/ctrl/lasquad_ctrl.spice

.option reltol=1e-4
.csparam Rbase=50
.param w3=1 w2=0 w1=0 w0=0
.param amplitude=0.2

* RF ports, -10 dBm available
vport1  rfin   0  dc 0  ac 1  portnum 1  z0 50  sin(0 {amplitude} 12.2e9)
vport2  rfout  0  dc 0  ac 1  portnum 2  z0 50

* demodulation reference, a copy of the port EMF
vlo  src  0  sin(0 {amplitude} 12.2e9)

* supplies, reset released
vdd     vdd        0  {vdd}
vlogic  vdd_logic  0  {vdd_logic}
vrst    srst       0  {vdd_logic}
rrst    srst       rst_n  50

* word and load pins through 50 ohm, load low
vw3    s3     0  {w3*vdd_logic}
vw2    s2     0  {w2*vdd_logic}
vw1    s1     0  {w1*vdd_logic}
vw0    s0     0  {w0*vdd_logic}
vload  sload  0  0
rw3    s3     word3  50
rw2    s2     word2  50
rw1    s1     word1  50
rw0    s0     word0  50
rload  sload  load   50

xctrl  word3 word2 word1 word0 load rst_n b3 b2 b1 b0 vdd_logic 0 lasquad_ctrl
xdut   rfin rfout b3 b2 b1 b0 vdd 0 lasquad

* With load low a flop's operating point may settle in either state, so
* each slave latch (net5 of sg13g2_dfrbpq_1) is pulled to its word through
* 1 kohm, which outweighs the latch's keeper.
vpre3  pre3  0  {w3*vdd_logic}
vpre2  pre2  0  {w2*vdd_logic}
vpre1  pre1  0  {w1*vdd_logic}
vpre0  pre0  0  {w0*vdd_logic}
rpre3  pre3  xctrl.xb3.net5  1k
rpre2  pre2  xctrl.xb2.net5  1k
rpre1  pre1  xctrl.xb1.net5  1k
rpre0  pre0  xctrl.xb0.net5  1k

.control
set wr_singlescale
set wr_vecnames

* the held word's own phase and group delay, and the b levels it ran at
op
print v(b3) v(b2) v(b1) v(b0) > held_b.txt
sp lin 3 12.1e9 12.3e9
wrs2p held.s2p

* one transient for each method and maximum step
foreach scheme gear trap
  foreach step 1 2 4
    reset
    option method=$scheme
    tran {$step}p 12n 0 {$step}p
    rusage trantime tranpoints > cost_{$scheme}_{$step}ps.txt
    wrdata held_{$scheme}_{$step}ps.txt v(src) v(rfout) v(b0) v(b1) v(b2) v(b3)
  end
end
.endc

.end
