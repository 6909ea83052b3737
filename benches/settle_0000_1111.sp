Lasquad phase settling through the 0000 to 1111 edge
* ============================================================================
*  settle_0000_1111.sp     12.2 GHz transient, 0000 to 1111
* ============================================================================
* Word 1111 is loaded out of reset at 5 ns, and the phase is judged 20 ns
* after its edge.

.include spice/bit22.spice
.include spice/bit45.spice
.include spice/bit90.spice
.include spice/bit180.spice
.include spice/lasquad.spice
.include build/ctrl/lasquad_ctrl.spice

* Trapezoidal integration at a 2 ps maximum step leaves the chain's phase
* 1.1 degree from its .sp (0.3 degree at 1 ps, which took 30 minutes a
* corner with the four cores extracted with wire resistance).
* KLU solves the extracted cores' wiring network about 30 percent faster,
* with the same figure and .sp results to the printed digit.
.option klu method=trap reltol=1e-4
.csparam Rbase=50
.param w3=0 w2=0 w1=0 w0=0
.param held=0
.param amplitude=0.2

* RF ports, -10 dBm available
vport1  rfin   0  dc 0  ac 1  portnum 1  z0 50  sin(0 {amplitude} 12.2e9)
vport2  rfout  0  dc 0  ac 1  portnum 2  z0 50

* demodulation reference, a copy of the port EMF
vlo  src  0  sin(0 {amplitude} 12.2e9)

* Supplies. ngspice takes each source's DC value for the transient's
* operating point too, so held=1 powers the register out of reset for the
* .sp runs and held=0 gives the transient its time-zero values.
vdd     vdd        0  {vdd}
vlogic  vdd_logic  0  dc {held*vdd_logic}  pwl(0 0  1n {vdd_logic})

* reset through 50 ohm, released after the supply ramp
vrst  srst  0  dc {held*vdd_logic}  pwl(0 0  2n 0  2.1n {vdd_logic})
rrst  srst  rst_n  50

* words through 50 ohm, 2 ns ahead of each load, 100 ps edges
vw3  s3  0  dc {w3*vdd_logic}  pwl(0 0  3n 0  3.1n {vdd_logic})
vw2  s2  0  dc {w2*vdd_logic}  pwl(0 0  3n 0  3.1n {vdd_logic})
vw1  s1  0  dc {w1*vdd_logic}  pwl(0 0  3n 0  3.1n {vdd_logic})
vw0  s0  0  dc {w0*vdd_logic}  pwl(0 0  3n 0  3.1n {vdd_logic})
rw3  s3  word3  50
rw2  s2  word2  50
rw1  s1  word1  50
rw0  s0  word0  50

* load strobe through 50 ohm, 5 ns high every 22 ns
vload  sload  0  dc 0  pulse(0 {vdd_logic} 5n 100p 100p 4.9n 22n)
rload  sload  load  50

xctrl  word3 word2 word1 word0 load rst_n b3 b2 b1 b0 vdd_logic 0 lasquad_ctrl
xdut   rfin rfout b3 b2 b1 b0 vdd 0 lasquad

* With load low and rst_n high a flop's operating point may settle in
* either state, and a .nodeset keeps the value that its expression had when
* the deck was read, whatever word alterparam sets later. For the .sp runs
* each slave latch (net5 of sg13g2_dfrbpq_1) is therefore pulled to its
* word through 1 kohm, which outweighs the latch's keeper. With held=0 the
* pull is 1e15 ohm, so the transient runs the register alone.
vpre3  pre3  0  dc {w3*vdd_logic}
vpre2  pre2  0  dc {w2*vdd_logic}
vpre1  pre1  0  dc {w1*vdd_logic}
vpre0  pre0  0  dc {w0*vdd_logic}
rpre3  pre3  xctrl.xb3.net5  {1k + (1 - held)*1e15}
rpre2  pre2  xctrl.xb2.net5  {1k + (1 - held)*1e15}
rpre1  pre1  xctrl.xb1.net5  {1k + (1 - held)*1e15}
rpre0  pre0  xctrl.xb0.net5  {1k + (1 - held)*1e15}

.control
set wr_singlescale
set wr_vecnames

* final phase of every word the record visits, and the b levels it ran at
alterparam held=1
foreach word 0000 1111
  if $word = 0000
    alterparam w3=0
    alterparam w2=0
    alterparam w1=0
    alterparam w0=0
  end
  if $word = 1111
    alterparam w3=1
    alterparam w2=1
    alterparam w1=1
    alterparam w0=1
  end
  reset
  op
  print v(b3) v(b2) v(b1) v(b0) > final_{$word}_b.txt
  sp lin 1 12.2e9 12.2e9
  wrs2p final_{$word}.s2p
end

* transient from power-up
alterparam held=0
alterparam w3=0
alterparam w2=0
alterparam w1=0
alterparam w0=0
reset
save v(src) v(rfout) v(b0) v(b1) v(b2) v(b3) v(word0) v(word1) v(word2) v(word3) v(load) v(rst_n)
tran 2p 26n 0 2p
wrdata settle.txt v(src) v(rfout) v(b0) v(b1) v(b2) v(b3) v(word0) v(word1) v(word2) v(word3) v(load) v(rst_n)
.endc

.end
