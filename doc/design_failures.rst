.. ==========================================================================
..  design_failures.rst     failures met in design, with cause and fix
.. ==========================================================================

Design failures
===============

Each failure met while building the first cut of the chain is kept below
with its cause and its fix. The figures of section 1 come from ngspice
S-parameter runs of each bit alone with its driver and 50 ohm ports, made
while the bit was centred, at tt unless a corner is named.

1. Circuit
----------

1.1 180 degree bit, hand values off centre
   The values of the ideal embedded pi gave 13.3 dB of return loss and 19 to
   25 degrees of phase error. Each series switch of 280 um hangs about 70 fF
   of junction capacitance on each terminal, and its off capacitance is part
   of C', so the hand values no longer matched. The inductors and MIMs were
   fitted in ngspice with the switches in place; the end shunt inductor fell
   to 1.3 nH and the middle one to 0.5 nH.

1.2 180 degree bit, centred at tt alone
   With 105 um series switches the bit met its share at tt (2.2 degrees) but
   reached 4.9 degrees at ss_hot and 7.8 degrees at ff_cold. The fit was
   repeated with the ss_hot and ff_cold errors in its cost, which widened the
   series switches to 280 um and the middle pair to 2 x 104 um, so that more
   of each C' comes from the switch.

1.3 90 degree bit, phase slope of the symmetric split
   Centred near 270 pH and 315 fF, the bit kept a straight-line error of
   about 3.4 degrees across the band and a loss difference near 0.4 dB. The
   four series-switch junctions on the middle node detune the low-pass T. A
   global search moved the bit to an unequal split (+9.5 and -80 degrees at
   12.2 GHz), with 0.71 degrees of error.

1.4 90 degree bit, switch on the port side
   With the series switch and MIM at the port end of each arm, the junction
   capacitance loaded the ports and return loss fell to about 18 dB. The
   switch and MIM were moved to the middle-node side of the arm.

1.5 90 degree bit, wide series switches
   Series switches of 160 to 250 um cut the low-pass loss but detuned the
   low-pass match (15 down to 8 dB). The switches were kept at 130 um, and
   the loss difference is balanced with a small 55 um shunt switch instead.

1.6 45 degree bit, textbook T values
   The T equations gave 37.9 degrees of shift (7.3 degrees of error),
   because they ignore the centre switch's junction capacitance and the
   low-pass share of the tap arms. The values were fitted with the switches
   in place.

1.7 45 degree bit, finger count changed after centring
   Rounding a tap switch from 57 um ng=11 to 56 um ng=14 raised the error
   from 0.34 to 1.48 degrees, since the finger count sets the junction and
   off capacitance that form the low-pass shunt C. The finger count is now
   fixed first and the bit centred after it.

1.8 45 degree bit, tap MIMs for the corner drift
   MIMs added in the tap arms brought those arms into resonance in band
   (return loss near 5 dB) and never brought the corner error below about
   2 degrees. They were removed, and the corner drift of the 45 degree bit
   is left to the corner pass.

2. Benches and measurement
--------------------------

2.1 Word level set through alterparam with a vector
   ``alterparam bval=$&vdd`` set no value, so both states of a bit ran in the
   high-pass state and gave equal S-parameters. Word sources are written as
   ``{word*vdd}`` and alterparam sets the bit to 0 or 1.

2.2 Transient phase offset at a 2 ps step
   Gear integration at a 2 ps step left the settled transient phase up to
   0.95 degrees away from the ``.sp`` of the same word. The settle bench steps
   at 1 ps, and the measurement prints the settled phase before every edge
   against its ``.sp``, so that this offset is seen in every run. It still
   counts in the settling figure (about 1.2 degrees at tt, run
   ``signoff sim signoff/lasquad.toml settle --corner tt``).

2.3 Idle average reaching into the next edge
   The first idle run gave negative supply currents near -0.1 uA, while the
   operating point of word 0000 draws +0.021 uA. A word's edge is found where
   a pin crosses vdd/2, half-way up its ramp, so the 5 ns window took in the
   start of the next edge's charging current. The window now stops 1 ns before
   that crossing, and ``test_idle_current_only_from_the_last_stretch`` puts
   the spike ahead of the crossing.

2.4 DC-return check passing on a missing bit
   Before the bit files existed the DC-return test passed, because an
   instance of an unknown subcircuit was taken as a leaf with no RF nodes.
   An unknown cell now fails the check (``test_unknown_cell_fails``).
