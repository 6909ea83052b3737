.. ==========================================================================
..  design_failures.rst     failures met in design, with cause and fix
.. ==========================================================================

Design failures
===============

Each failure met while building the chain is kept below with its cause and
its fix. The figures of sections 1 and 3 come from ngspice S-parameter runs
of each bit alone with its driver and 50 ohm ports (``make bits`` or the same
deck in a design loop), at tt unless a corner is named. Section 1 covers the
first cut, section 3 the rebuild for winding capacitance and the crossings,
and section 4 the drawn 180 degree slice.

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

3. Bits rebuilt for winding capacitance and the crossings
---------------------------------------------------------

3.1 Winding capacitance detunes every bit
   With the winding capacitance of a TopMetal2 spiral at each inductor
   terminal, the first-cut bits read -44, -41, +14 and +53 degrees of
   phase-shift error at tt with 4 to 12 dB of return loss. The multi-nH tap
   and return inductors formed tanks near the band. Every bit was rebuilt
   around the new ``ind_q15`` with no inductor above 1.3 nH and rppd returns
   in place of multi-nH ones.

3.2 180 degree bit, winding inside the end-shunt C'
   With the inductor at the port, about 43 fF of winding sat inside an end
   shunt C' of about 54 fF. Turning the shunt arms round (C' at the port, the
   inductor to vss) moved it out of C' and cut the 2 fF sensitivity of those
   nodes to 0.11 to 0.18 degree, but the shift then tilted by 7.5 degrees
   across the band and reached 8.5 degrees at ff_cold and ss_hot. The arms
   were turned back, each shunt switch and MIM return to vss through its own
   core ground port and ground estimate, and the sizes were set by a minimax
   search over all twelve corners (worst 3.91 degrees on the schematic).

3.3 180 degree bit, plan rules against the corners
   With alike MIM fractions in series and shunt arms and every arm at
   16.4 GHz or above at wcs, the best minimax design left 7.7 degrees over
   the corners, because a change of the series element moves the shift more
   than the same change of a shunt element. The bit now takes 74 percent of
   its series C' from MIM against 22 to 26 percent in the shunt arms, where
   junction and winding fill most of C', and its series arm sits at 16.4 GHz
   at wcs after re-centring (15.7 GHz before).

3.4 90 degree bit, embedded T under the resonance rule
   With every arm at 16.4 GHz or above, junction and winding capacitance
   landed on the ports and series nodes, two series Ron sat in the low-pass
   path, and no sizing of the T passed about 11 dB of return loss. The bit
   became an embedded pi, with a fixed 1.15 nH return at each port that tunes
   out the capacitance common to both states. A fixed 62 fF MIM bridging the
   series arm cut the corner spread from 5.5 to 4.9 degrees, and separate
   ground straps for the shunt and return inductors cut the ground
   sensitivity from 1.05 to 0.23 degree.

3.5 Small bits, single-switch embedded T
   The centre switch's junction filled the low-pass shunt budget and the
   high-pass series MIM carried about 2 degrees of MIM corner with no
   low-pass MIM to balance it, so the T reached only about 13 dB of return
   loss. Both small bits became loaded lines with a switched tap arm at each
   end. A shared inductor under both tap arms cut the in-band tilt at the
   wcs corners from about 1 degree to 0.15 degree.

3.6 Ground estimate named gnd
   A wrapper node named ``gnd`` was read by ngspice as node 0, which shorted
   the ground-return estimate, so its sensitivity read 0.000 degree. The
   node was renamed ``vcore``, and the bits were re-centred with the
   estimate in place (1.1 to 1.6 degrees of shift).

3.7 Bits short of their shares
   The switch corner (off capacitance, junction and Ron, which move together
   with temperature) sets most of what is left. The 90 and 180 degree bits
   meet their phase shares at every corner and crossing. The 45 and
   22.5 degree bits reach 1.82 and 1.28 degrees against shares of 1.5 and
   1.0, and the chain holds its limits with those errors. Section 3 of the
   README lists every share still missed.

4. Drawn 180 degree slice
-------------------------

4.1 DRC of the first drawing
   Separate ntap1 cells under the driver's supply rail broke NBL.a and NBL.b
   (their buried-layer pieces were 0.9 um apart), so one long ntap1 and one
   long ptap1 are drawn. Via arrays of more than three by three broke
   V3.b1 and V4.b1, so every cut array uses the 0.29 um space. The top-plate
   lead of a MIM assumed a 35 nm plate inset that small PCell MIMs do not
   have (TM1.b), so the lead is now placed from the PCell's own TopMetal1
   box. Coordinates computed from centres fell off the 5 nm grid, so every
   shape and label is snapped and every placement checked.

4.2 Drain strap across the fingers
   A Metal2 drain bar across the whole finger height put 44 fF between the
   terminals of a 280 um switch. A narrow bar across the middle cut that to
   34 fF. The rest is the finger metal itself, about 0.12 fF per um of
   width, four times the 0.03 fF/um fringe estimate of the first cut, so the
   schematic's fringe estimates were raised to 0.12 fF/um before extraction.

4.3 Shift from schematic to extracted core
   The first extraction moved the bit by +16 degrees at tt (phase-shift
   error +1.83 on the schematic, +17.76 extracted, both from the bits deck
   at tt) and raised its loss difference from 0.37 to 1.59 dB. Split by parts at tt, the extracted
   devices alone moved it +1.3 degrees and the extracted wiring +11.8
   degrees. Gate tracks in the routing channel put about 12 fF from each
   series gate to vss, so every gate net is now wired beside its switch
   (9.5 fF left, most of it in the gate poly and strap), which brought the
   shift to +15 degrees.

4.4 Re-centring on the extraction
   Re-centring on the MIM sizes alone reached 7.8 degrees over the twelve
   corners with a 1.8 dB loss difference. With the three inductor values of
   the wrapper free as well, the extracted bit reached 3.9 degrees and
   0.48 dB, with 11.0 dB of return loss in place of 14.2 dB on the
   schematic. The MIM sides moved by +2.6 to +5.8 percent and the
   inductors by -10 to -16 percent. The lower return loss of the drawn bit
   is why the bit order was chosen again on the cascade (README, section 1).

5. Model, register and settle bench
-----------------------------------

5.1 Settle transient started from the wrong word
   ngspice takes each source's ``dc`` value, not its value at time zero,
   for the transient's operating point. The word sources of the earlier
   deck carried the DC of the first target word, so the record started at
   1111 and stepped to 0111 at t = 0. The deck now sets every DC value from
   a parameter that is 0 for the transient, so the register powers up from
   0 V with rst_n low, and 1 for the ``.sp`` runs of the final words.

5.2 Register state lost in the operating point
   With load low and rst_n high, a flip-flop's operating point can settle
   in either state, and a ``.nodeset`` of exactly 0 V sent ngspice into
   gmin stepping, which lost the stored states. The ``.sp`` runs now start
   every b pin and the slave latch of each sg13g2_dfrbpq_1 at 10 or 90
   percent of vdd_logic, and the settle post checks the b levels of every
   ``.sp``, so a netlist with another flip-flop fails the bench rather than
   giving a wrong final phase.

5.3 Model with the wrong chain order still inside its rows
   One model built with the 90 and 22.5 degree bits swapped in its chain
   order read 1.74 degrees and 0.28 dB against the chain at ss_bcs_hot_low
   (``signoff sim signoff/lasquad.toml model --corner ss_bcs_hot_low``),
   inside both model rows. The rows alone therefore do not catch a wrong
   order. The order is held by a test of the model's arithmetic in which two
   mismatched sections must give the reflections of a closed-form cascade,
   and the bench now agrees with the chain to about 1e-5 degree.

5.4 Model records read as decimal words
   The datasheet generator read the words of model_vs_chain.txt as decimal
   numbers, so word 0100 became 100 and the model plot failed. The words
   are written in binary, b3 first, as in every other record, and the
   reader now refuses any word that is not four binary digits.

7. Small bits as high-pass/low-pass networks
--------------------------------------------

The loaded lines of section 3.5 were replaced by embedded high-pass/low-pass
networks whose series element is a capacitor in the high-pass state and an
inductor in the low-pass state, with a fixed return inductor at each port
that tunes out the capacitance common to both states. Sizes were set by a
minimax search over the twelve corners on a nodal model of each topology,
built from ngspice runs of the switch at every corner, and each candidate
was then run with ``make bits``. The chain columns are the cascade of the
bits' own runs. The loaded lines gave 1.83 and 1.29 degrees of phase error
and 0.23 and 0.22 dB of loss difference (45 and 22.5 degree bits) and a
chain return loss of 11.40 dB at ff_cold. With both small bits perfectly
matched, the 90 and 180 degree bits alone leave the cascade at 11.24 dB
at ff_wcs_cold_high, so the small bits must also turn their reflections
against those of the 180 degree bit.

7.1 Bridged embedded pi as in the 90 degree bit
   Series arm of two inductors around a switch and MIM (45 degree bit
   359 pH, 145 um, 308 fF; 22.5 degree bit 54 pH, 205 um, 1134 fF), an
   embedded shunt arm at each port that is on in high-pass (MIM and switch
   to a shunt inductor, 13 fF, 104 um, 1.29 nH and 5 fF, 72 um, 1.30 nH)
   and a 1.49 and 1.50 nH return at each port. An embedded shunt arm that
   passes through resonance changes its susceptance by at least 1/(wL)
   between the states, which is 0.010 S or more for an inductor below
   about 1.3 nH (above that the winding capacitance tunes the spiral into
   the band). A matched pi of 45 and 22.5 degrees needs a change of about
   0.008 and 0.004 S. The search drove the shunt MIMs to their minimum and
   the shunt and return inductors to their limits, and it pulled the
   series arm of the 45 degree bit to 14 GHz at wcs to gain corner balance.
   ``make bits CORNER=ff_cold`` gave +3.23 and +3.97 degrees,
   ``make bits CORNER=ss_hot`` -3.05 degrees for the 45 degree bit, and
   ``make bits CORNER=ff_wcs_cold_high`` 14.2 dB of return loss for the
   22.5 degree bit with the chain at 8.64 dB and a worst state of 10.33
   degrees at ss_hot.

7.2 Embedded series arm with switched MIM shunts
   The same series arm (279 pH, 128 um, 285 fF and 99 pH, 177 um, 585 fF)
   with a MIM to a shunt switch at each port that is on in low-pass (131 fF
   with 101 um and 73 fF with 74 um) and returns of 938 and 1023 pH. The
   shunt step is then set by the MIM against the off switch, so it can be
   small, and the phase shares hold (1.51 degrees at ss_bcs_hot_low and
   0.74 degree at ff_wcs_cold_high). Every switch is on in low-pass and none
   in high-pass, so the loss difference follows Ron: 1.09 and 0.62 dB at
   ss_hot (``make bits CORNER=ss_hot``). With the loss difference in the
   search the switches widen and the corner error returns (3.0 degrees with
   0.64 dB, 1.8 degrees with 0.40 dB, in the design loop). The bits'
   reflections also lined up with the 180 degree bit's, and the chain read
   8.99 dB at ff_cold.

7.3 Series MIM reached through a high-pass switch
   The series MIM of section 7.2 was split. Most of it (xcs) is reached
   through a narrow switch xmh that is on in high-pass, and the rest (xcb)
   sits across the low-pass switch. Both states then carry a switch
   resistance in the series path, and the two losses follow Ron together
   over the corners. The first centring, on the bits alone, left the chain
   at 9.71 dB at ff_cold, because the bits' low-pass reflections at
   11.7 GHz added to the 180 degree bit's. Centred with the cascade in the
   search, and with unequal port shunts and returns to set the phase of each
   port's reflection, it read 1.75 and 1.47 degrees, 0.43 and 0.28 dB of
   loss difference and 2.10 and 1.82 dB of mean loss, with the chain at
   11.62 dB. The final centring took the nodal model's offsets against
   ``make bits`` at each corner into the search.

   The final values are 224 pH of series inductance (leads included) with a
   268 fF MIM behind a 32.69 um switch, a 66 fF MIM across the 89.28 um
   low-pass switch, 128 and 148 fF port shunts with 86.19 um switches, and
   returns of 1003 and 925 pH behind 10 pH leads (45 degree bit). The 22.5
   degree bit has 112 pH, 646 fF behind 62.92 um, 75 fF across 98.4 um, 74
   and 78 fF shunts with 51.3 um switches and returns of 1459 and 932 pH.
   ``make bits`` gives the figures below, against the shares of the error
   budget.

   =====  =========================  ==========================  ================
   Bit    Phase error                Loss difference             Mean loss
   =====  =========================  ==========================  ================
   45     -1.67 deg, ss_bcs_hot_low  0.26 dB, ss_bcs_hot_low     2.07 dB, ss_hot
   22.5   -0.95 deg, ss_bcs_hot_low  0.20 dB, ss_hot             1.56 dB, ss_hot
   =====  =========================  ==========================  ================

   The chain columns read 5.21 degrees worst state, 5.26 degrees RMS and
   11.52 dB of return loss, all at ff_cold. The 45 degree bit misses its
   phase share, because the MIM corner moves its shift by about 2.3 degrees
   from bcs to wcs. The series arm's high-pass C' already sits at the
   resonance rule's limit, so it cannot balance the port shunts, whose
   low-pass capacitance is all MIM. Both bits miss their mean-loss share by
   0.07 and 0.06 dB, because the high-pass switch that balances the loss
   difference adds its own loss and the port returns carry about 0.3 dB
   at Q = 15.
