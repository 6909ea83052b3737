Lasquad 45 degree bit at 12.2 GHz
* ============================================================================
*  bit45.sp                45 degree bit with its driver, both states
* ============================================================================

.include spice/ind_q15.spice
.include spice/bit45.spice

.csparam Rbase=50
.param word=0

* RF ports
vport1  in   0  dc 0  ac 1  portnum 1  z0 50
vport2  out  0  dc 0  ac 1  portnum 2  z0 50

* control pin through 50 ohm
vword  sword  0  {word*vdd}
rword  sword  b   50

vdd  vdd  0  {vdd}

xdrv  b  hp  lp  vdd  0  drv
xbit  in  out  hp  lp  0  bit45

.control
alterparam word=0
reset
sp lin 1 12.2e9 12.2e9
wrs2p bit45_hp.s2p

alterparam word=1
reset
sp lin 1 12.2e9 12.2e9
wrs2p bit45_lp.s2p
.endc

.end
