* ============================================================================
*  ind_q15.spice           lumped inductor, Q of 15 at 12.2 GHz
* ============================================================================
* The inductors are drawn outside the core, so this model carries only the
* series loss that sets Q = 2 pi f L / R = 15 at 12.2 GHz. No shunt
* self-capacitance is modelled.

.subckt ind_q15 a b inductance=1n

rloss  a  mid  {2*3.14159265*12.2e9*inductance/15}
lcoil  mid b   {inductance}

.ends ind_q15
