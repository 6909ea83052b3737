* written for tests/test_netlist.py: the tee of floating.spice with its
* middle node returned through a 10 kohm rppd, and a second middle node
* that reaches vss only through a gate resistor's driver net
.subckt tee_core in out mid tap hp lp vss
xm1  mid  g1  tap  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=2
xr1  hp   g1  vss  rppd  w=0.5u  l=4.65u  b=0
xrr  mid  vss  vss  rppd  w=0.5u  l=20u  b=0
xc1  in   mid  cap_cmim  w=5u  l=5u
xc2  mid  out  cap_cmim  w=5u  l=5u
xc3  mid  side  cap_cmim  w=5u  l=5u
xrg  side  hp  vss  rppd  w=0.5u  l=4.65u  b=0
.ends tee_core

.subckt tee in out hp lp vss
xcore  in out mid tap hp lp vss tee_core
xlin   in   vss  vss  ind_q15  inductance=5n
xlout  out  vss  vss  ind_q15  inductance=5n
xltap  tap  vss  vss  ind_q15  inductance=1n
.ends tee

.subckt top rfin rfout b0 vdd vss
xbit  rfin rfout hp0 lp0 vss tee
xdrv  b0 hp0 lp0 vdd vss drv
.ends top
