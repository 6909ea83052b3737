* ============================================================================
*  drv.spice               complementary gate driver, one bit
* ============================================================================

.subckt drv b hp lp vdd vss

* input inverter
xpin   bn  b   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   ; one gate load on the word pin
xnin   bn  b   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* lp = b
xplp   lp  bn  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   ; well under 2.5k/3 so the rppd sets tau
xnlp   lp  bn  vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2

* hp = not b
xphp   hp  lp  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   ; as lp
xnhp   hp  lp  vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2

.ends drv
