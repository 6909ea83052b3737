Lasquad bits alone across the band
* ============================================================================
*  bits.sp                 each bit with its driver, both states
* ============================================================================
* One bit is placed at a time: the preprocessor picks it from the parameter
* bit, which alterparam changes before each reset.

.include spice/bit22.spice
.include spice/bit45.spice
.include spice/bit90.spice
.include spice/bit180.spice

.csparam Rbase=50
.param bit=180 word=0

* RF ports
vport1  in   0  dc 0  ac 1  portnum 1  z0 50
vport2  out  0  dc 0  ac 1  portnum 2  z0 50

* control pin through 50 ohm
vword  sword  0  {word*vdd}
rword  sword  b   50

vdd  vdd  0  {vdd}

xdrv  b  hp  lp  vdd  0  drv
.if (bit == 22)
xbit  in  out  hp  lp  0  bit22
.elseif (bit == 45)
xbit  in  out  hp  lp  0  bit45
.elseif (bit == 90)
xbit  in  out  hp  lp  0  bit90
.else
xbit  in  out  hp  lp  0  bit180
.endif

.control
foreach size 22 45 90 180
  alterparam bit=$size
  alterparam word=0
  reset
  sp lin 21 11.7e9 12.7e9
  wrs2p bit{$size}_hp.s2p

  alterparam word=1
  reset
  sp lin 21 11.7e9 12.7e9
  wrs2p bit{$size}_lp.s2p
end
.endc

.end
