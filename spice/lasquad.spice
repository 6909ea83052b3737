* ============================================================================
*  lasquad.spice           4-bit phase shifter, bits and drivers
* ============================================================================
* The bit order is the one that gives the highest return loss in the
* cascade of the bits' own runs over every corner. The inter-bit wire
* estimates live in the bit wrappers, so this level holds nothing but the
* bits and their drivers.

.subckt lasquad rfin rfout b3 b2 b1 b0 vdd vss

* signal path
xbit22   rfin      net22_180  hp0  lp0  vss  bit22
xbit180  net22_180 net180_90  hp3  lp3  vss  bit180
xbit90   net180_90 net90_45   hp2  lp2  vss  bit90
xbit45   net90_45  rfout      hp1  lp1  vss  bit45

* gate drivers
xdrv0    b0  hp0  lp0  vdd  vss  drv
xdrv1    b1  hp1  lp1  vdd  vss  drv
xdrv2    b2  hp2  lp2  vdd  vss  drv
xdrv3    b3  hp3  lp3  vdd  vss  drv

.ends lasquad
