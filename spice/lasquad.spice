* ============================================================================
*  lasquad.spice           4-bit phase shifter, bits and drivers
* ============================================================================
* The 180 degree bit sits in the middle, between bits that are well matched
* in both states. The inter-bit wire estimates live in the bit wrappers, so
* this level holds nothing but the bits and their drivers.

.subckt lasquad rfin rfout b3 b2 b1 b0 vdd vss

* signal path
xbit45   rfin      net45_180  hp1  lp1  vss  bit45
xbit180  net45_180 net180_90  hp3  lp3  vss  bit180
xbit90   net180_90 net90_22   hp2  lp2  vss  bit90
xbit22   net90_22  rfout      hp0  lp0  vss  bit22

* gate drivers
xdrv0    b0  hp0  lp0  vdd  vss  drv
xdrv1    b1  hp1  lp1  vdd  vss  drv
xdrv2    b2  hp2  lp2  vdd  vss  drv
xdrv3    b3  hp3  lp3  vdd  vss  drv

.ends lasquad
