* ============================================================================
*  ind_q15.spice           lumped spiral inductor, Q of 15 at 12.2 GHz
* ============================================================================
* The winding capacitance is that of an octagonal TopMetal2 spiral with 6 um
* lines and 2 um spacing, its turns and diameter chosen for the least
* capacitance at each inductance (current-sheet expression of Mohan et al.),
* costed with the kit's extraction rules: 3.23 aF/um2 of area and 31.2 aF/um
* of edge to substrate. Half of it sits at each terminal. The power law below
* fits that estimate within 1 percent from 0.2 to 8 nH; python -m
* lasquad_measure.spiral prints the geometry behind it.

.subckt ind_q15 a b sub inductance=1n

rloss  a    mid  {2*3.14159265*12.2e9*inductance/15}
lcoil  mid  b    {inductance}
cwa    a    sub  {37.9e-15*pwr(inductance/1.3e-9, 0.675)}   ; estimate, winding half at a
cwb    b    sub  {37.9e-15*pwr(inductance/1.3e-9, 0.675)}   ; estimate, winding half at b

.ends ind_q15
