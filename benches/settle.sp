Lasquad phase settling after control-word edges
* ============================================================================
*  settle.sp               12.2 GHz transient through word edges
* ============================================================================
* Words: 0111, then 1000 at 3 ns, 0111 at 25 ns, 0000 at 47 ns, 1111 at 69 ns
* and 0000 at 91 ns. The 0111 edges are where the bits' remaining errors
* cancel, so the 0000 and 1111 edges are kept beside them.

.include spice/bit22.spice
.include spice/bit45.spice
.include spice/bit90.spice
.include spice/bit180.spice
.include spice/lasquad.spice

.option method=gear reltol=1e-4
.csparam Rbase=50
.param w3=0 w2=1 w1=1 w0=1
.param amplitude=0.2

* RF ports, -10 dBm available
vport1  rfin   0  dc 0  ac 1  portnum 1  z0 50  sin(0 {amplitude} 12.2e9)
vport2  rfout  0  dc 0  ac 1  portnum 2  z0 50

* demodulation reference, a copy of the port EMF
vlo  src  0  sin(0 {amplitude} 12.2e9)

* word pins through 50 ohm, 100 ps edges
vw3  s3  0  dc {w3*vdd}  pwl(0 0      3n 0      3.1n {vdd}  25n {vdd}  25.1n 0      69n 0      69.1n {vdd}  91n {vdd}  91.1n 0)
vw2  s2  0  dc {w2*vdd}  pwl(0 {vdd}  3n {vdd}  3.1n 0      25n 0      25.1n {vdd}  47n {vdd}  47.1n 0      69n 0  69.1n {vdd}  91n {vdd}  91.1n 0)
vw1  s1  0  dc {w1*vdd}  pwl(0 {vdd}  3n {vdd}  3.1n 0      25n 0      25.1n {vdd}  47n {vdd}  47.1n 0      69n 0  69.1n {vdd}  91n {vdd}  91.1n 0)
vw0  s0  0  dc {w0*vdd}  pwl(0 {vdd}  3n {vdd}  3.1n 0      25n 0      25.1n {vdd}  47n {vdd}  47.1n 0      69n 0  69.1n {vdd}  91n {vdd}  91.1n 0)
rw3  s3  b3  50
rw2  s2  b2  50
rw1  s1  b1  50
rw0  s0  b0  50

vdd  vdd  0  {vdd}

xdut  rfin rfout b3 b2 b1 b0 vdd 0 lasquad

.control
set wr_singlescale
set wr_vecnames

* final phase of every word the record visits
foreach word 1000 0111 0000 1111
  if $word = 1000
    alterparam w3=1
    alterparam w2=0
    alterparam w1=0
    alterparam w0=0
  end
  if $word = 0111
    alterparam w3=0
    alterparam w2=1
    alterparam w1=1
    alterparam w0=1
  end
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
  sp lin 1 12.2e9 12.2e9
  wrs2p final_{$word}.s2p
end

* transient
save v(src) v(rfout) v(b0) v(b1) v(b2) v(b3)
tran 1p 112n 0 1p
wrdata settle.txt v(src) v(rfout) v(b0) v(b1) v(b2) v(b3)
.endc

.end
