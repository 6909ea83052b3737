* ============================================================================
*  bit180.spice            180 degree bit, core and lumped inductors
* ============================================================================

.subckt bit180 in out hp lp vss

xcore  in  out  series1  series2  shunt1  shunt2  shunt_mid  hp  lp  vss  bit180_core

* series arms
xls1    in_lead     series1_lead  vss  ind_q15  inductance=520p
xls2    out_lead    series2_lead  vss  ind_q15  inductance=520p
llin    in          in_lead       10p  ; estimate, 15 um TopMetal2 lead at 0.7 pH/um
llout   out         out_lead      10p  ; estimate, as llin
lls1    series1     series1_lead  10p  ; estimate, as llin
lls2    series2     series2_lead  10p  ; estimate, as llin

* shunt arms, inductor to vss
xle1    shunt1_lead     ground1  vss  ind_q15  inductance=785p
xle2    shunt2_lead     ground2  vss  ind_q15  inductance=785p
xlm     shunt_mid_lead  ground3  vss  ind_q15  inductance=625p
lle1    shunt1     shunt1_lead     10p  ; estimate, as the series leads
lle2    shunt2     shunt2_lead     10p  ; estimate, as the series leads
llm     shunt_mid  shunt_mid_lead  10p  ; estimate, as the series leads

* ground returns
lg1     ground1  vss  20p  ; estimate, via stack and 25 um of ground strap at 0.7 pH/um
lg2     ground2  vss  20p  ; estimate, as lg1
lg3     ground3  vss  20p  ; estimate, as lg1

* port wire loads
cwire_in   in   vss  10f  ; estimate, half of the inter-bit net
cwire_out  out  vss  10f  ; estimate, half of the inter-bit net

.ends bit180
