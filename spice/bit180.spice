* ============================================================================
*  bit180.spice            180 degree bit, core and lumped inductors
* ============================================================================

.subckt bit180 in out hp lp vss

xcore  in  out  series1  series2  shunt1  shunt2  mid  shunt_mid  ground1  ground2  ground3  hp  lp  vss  bit180_core

* series arms
xls1    in_lead     series1_lead  vss  ind_q15  inductance=420.2p
xls2    out_lead    series2_lead  vss  ind_q15  inductance=420.2p
llin    in          in_lead       10p  ; estimate, 15 um TopMetal2 lead at 0.7 pH/um
llout   out         out_lead      10p  ; estimate, as llin
lls1    series1     series1_lead  10p  ; estimate, as llin
lls2    series2     series2_lead  10p  ; estimate, as llin

* shunt arms
xle1    in_shunt_lead   shunt1   vss  ind_q15  inductance=849.8p
xle2    out_shunt_lead  shunt2   vss  ind_q15  inductance=849.8p
lle1    in         in_shunt_lead   10p  ; estimate, as the series leads
lle2    out        out_shunt_lead  10p  ; estimate, as the series leads
xlm     mid_shunt_lead  shunt_mid  vss  ind_q15  inductance=606.9p
llm     mid        mid_shunt_lead  10p  ; estimate, as the series leads

* ground returns
lgnd1   ground1  vss  20p  ; estimate, via stack and 25 um of ground strap at 0.7 pH/um
lgnd2   ground2  vss  20p  ; estimate, as lgnd1
lgnd3   ground3  vss  20p  ; estimate, as lgnd1

* port wire loads
cwire_in   in   vss  10f  ; estimate, half of the inter-bit net
cwire_out  out  vss  10f  ; estimate, half of the inter-bit net

.ends bit180
