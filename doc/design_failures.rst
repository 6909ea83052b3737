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

6. Drawn cores with wire resistance
-----------------------------------

6.1 180 degree core
   The first drawing reached each switch through one or two via cuts per
   level, which added 20 to 42 ohm to every arm once its wiring was
   extracted with resistance. The core was redrawn for its current. Each
   switch keeps its source and drain strips doubled in Metal2, with a Via1
   column along each strip, and gathers them on 4 um Metal2 bars at
   opposite ends of the fingers. The drain bar carries a 5 um TopMetal1
   strap and the source bar a 5 um Metal3 to Metal5 strap, each through a
   via array at every level. The wiring resistance of each arm was read by
   a DC run with the arm's switch held on and 1 mA forced from port to port,
   once on the core extracted with wire resistance
   (``signoff extract signoff/lasquad.toml bit180_core``) and once on the
   schematic. The table below gives both in ohm, with a quarter of the
   switch's own Ron as the budget.

   ==============  =========  =========  ======  ======
   arm             extracted  schematic  wiring  budget
   ==============  =========  =========  ======  ======
   series          3.518      3.037      0.48    0.76
   end shunt       9.577      8.333      1.24    2.08
   middle pair     6.559      5.671      0.89    1.42
   ==============  =========  =========  ======  ======

   Strips drawn 0.29 um wide put 0.41 fF per um of switch width between
   drain and source (84.6 fF on each series arm), because neighbouring
   strips stood 0.22 um apart on two metals. Strips of the narrowest width
   that holds a Via1 (0.21 um of Metal1, 0.20 um of Metal2) cut this to
   0.29 fF/um: 59.7 fF on a series arm, 22.5 fF on an end shunt and
   36.1 fF on the middle pair. That is still more than twice the 0.12 fF/um
   of the first drawing, so the shunt arms keep only 7 to 10 percent of
   their C' in MIM.

   With 2.4 um bars the wiring read 0.62, 1.49 and 1.07 ohm for the series
   arm, an end shunt and the middle pair. Bars of 4 um hold more cuts at
   every level and brought it to the figures in the table.

   At the sizes of the earlier centring (MIMs of 9.835, 3.840 and 2.735 um,
   inductors of 424, 785 and 665 pH) the schematic bit read -4.03 degrees
   of phase-shift error at tt, with 16.4 dB of return loss in high-pass and
   12.4 dB in low-pass. The core extracted with wire resistance read
   +8.32 degrees, 7.5 and 16.2 dB (``make bits CORNER=tt``, and the same
   deck with the schematic core in a design loop), a shift of
   +12.4 degrees. At the final sizes the schematic reads +21.8 degrees and
   the extracted core +1.39 degrees.

   Re-centring the core with 2.4 um bars on its MIM sizes alone reached
   4.34 degrees and a loss difference of 0.87 dB, with 9.4 dB of return
   loss, over six corners of the design loop. The high-pass state carried
   the extra loss through its mismatch, so the three inductors of the
   wrapper were freed as well. The best balance then reached 4.10 degrees
   and 0.57 dB over the twelve corners, with MIMs of 7.885, 2.450 and
   1.565 um and inductors of 397, 774 and 717 pH (-6.4, -1.4 and
   +7.8 percent). Below 0.57 dB the phase error rises past 4.2 degrees.
   After the redraw ``make bits`` reads +4.10 degrees at ff_cold and
   -4.07 degrees at ss_hot, a loss difference of 0.57 dB at ss_hot and
   ff_hot_low, a mean loss of at most 3.63 dB and a return loss of 10.9 dB
   or more. The chain's cascade keeps 13.35 dB of return loss or more at
   every corner.

   The bit misses its phase share by 0.10 degree and its loss-difference
   share by 0.07 dB. The MIM corner moves the shift by 3 to 4 degrees each
   way, negative at wcs and positive at bcs, because the series arms keep
   52 percent of C' in MIM and the shunt arms 7 to 10 percent. MIM sizes
   and inductors move the centre of that spread, not its width.

   The extracted switch bodies reach the vss pin through 400 to 420 ohm of
   substrate and tap wiring, because the taps lie under the rails. Design
   loop runs with that network cut to a twentieth of its resistance read a
   mean loss of 4.6 dB or more at the worst corner, above the 4.0 dB share,
   so no taps were added beside the switches.

   A middle-shunt MIM of 1.56 um has a top plate of 1.50 um, narrower than
   TopMetal1 may be drawn (TM1.a, 1.64 um). The plate lead now covers the
   whole plate and is at least 1.64 um tall.

   The cell carries 345.4 fF of wiring (bit180_core.wiring_fF from
   ``signoff run signoff/bit180_slice.toml``) against 223 fF for the first
   drawing. 200 fF of it is the strip wiring between drain and source, 28 fF
   the hp, lp and vss rails, and each RF node has 3 to 10 fF to vss.

6.2 90 degree core
   The schematic was first set to the drawn device. Every switch carries
   pre_layout=0, which cut the series switch's off capacitance from 31 to
   21.5 fF, and the drain-to-source wiring of the Metal2-doubled finger
   strips was estimated at 0.2 fF per um of width (33 fF beside the series
   switch, 12.5 fF beside each shunt switch). The switch widths became 165
   and 62.4 um, so that every finger is a multiple of 10 nm. The strap
   estimates came from the floorplan of the drawn core (the placement table
   in layout/slice.py), and the 200 um bridge strap, which runs outside the
   core, moved its 20 fF to the wrapper. On the old MIM sizes this moved
   the bit's phase-shift error from -0.95 to +2.73 degrees at tt and to
   +6.10 degrees at ff_wcs_cold_high (the bits deck for the 90 degree bit
   alone, at the twelve corners of ``make bits``).

   Re-centring the three MIM sizes alone reached -2.51 to +2.52 degrees
   over the twelve corners, with the chain's return loss at 11.49 dB at
   ff_cold. With the wrapper's three inductors free as well (moved by 2 to
   3 percent) the bit reached -2.39 to +2.47 degrees, a loss difference of
   0.39 dB at most and a chain return loss of 11.66 dB or more at every
   corner (``make bits``).

   The first drawing passed DRC and LVS at once, but its finger strips
   were 290 nm wide on a 510 nm pitch, 220 nm apart. The extraction put
   68.6 fF between drain and source of the series switch and 27.0 fF across
   each shunt switch (0.42 and 0.43 fF/um against the 0.2 fF/um estimate),
   and 185 fF of wiring in all. The bit moved from -1.06 to +21.42 degrees
   at tt (+17.4 to +25.7 over the corners) and its loss difference rose
   from 0.19 to 1.23 dB (``make bits``). Re-centring the MIM sizes alone
   drove the shunt MIM to its smallest size and left +3.91 degrees at
   ff_cold and 0.54 dB at ss_hot. With the wrapper's inductors free as well
   the series inductors fell by a third, and the bit still kept 0.42 dB of
   loss difference at ss_hot and a chain return loss of 11.13 dB at
   ff_cold. The strips were then narrowed to the narrowest width that holds
   a Via1 (210 nm of Metal1, 200 nm of Metal2), and the bars grew to 4 um.

   Drawn again, the core carries 48.1 fF across the series switch and
   18.9 fF across each shunt switch (0.29 and 0.30 fF/um), and 149 fF of
   wiring. Before re-centring the bit's error was +11.3 to +17.0 degrees,
   its loss difference up to 1.18 dB and the chain's return loss 9.65 dB
   at ff_wcs_cold_high (``make bits``). Two passes on the MIM sizes alone,
   each redrawn and extracted again, took the series MIM from 7.58 to
   6.25 um, the bridge MIM from 6.86 to 6.55 um and the shunt MIMs from
   4.30 to 2.55 um, and the wrapper's inductors were kept. The first pass
   left -2.29 to +1.70 degrees and the second -1.91 to +1.97 degrees, with
   a loss difference of 0.31 dB at most and a chain return loss of 11.85 dB
   or more at every corner (lowest at ss_hot) with the 180 degree core as
   last re-centred (``make bits``). The shunt arms now hold 27
   percent MIM against 46 percent in the series arm.

   The wiring resistance of each arm, port to port through its on switch,
   was taken from a DC run of 1 mA on the netlist of ``signoff extract
   signoff/lasquad.toml bit90_core``, at tt with the arm's gate at 1.2 V,
   and from the same run on the schematic. Magic extracts with the kit's
   typical sheet and via values, and ``make resistance`` gives the same
   figures within 0.01 ohm. The table below gives each arm against a
   quarter of its switch's Ron.

   ==========  =========  ==========  ==========  ===========
   Arm         Extracted  Schematic   Wiring      Limit (ohm)
   ==========  =========  ==========  ==========  ===========
   series      4.37 ohm   3.78 ohm    0.59 ohm    0.94
   shunt, in   11.62 ohm  10.00 ohm   1.62 ohm    2.50
   shunt, out  11.60 ohm  10.00 ohm   1.60 ohm    2.50
   ==========  =========  ==========  ==========  ===========

   The planted undersized series MIM was first written as l = 3.25u in
   place of 6.25u, a little over half. On the extracted core the MIM holds
   only 46 percent of the series C', so the chain's worst state error at tt
   rose only from 1.28 to 7.63 degrees, inside the 11.25 degree limit of
   states_typical. The patch now writes l = 1.25u, a fifth, and the worst
   state error reaches 14.05 degrees (``signoff sim signoff/lasquad.toml
   sparams --corner tt --samples 0`` in a copy of the project with the
   patch applied and the layout redrawn by ``make layout``).

   With the drawn and extracted 90 and 180 degree cores the chain holds
   every sparams row at tt, ff_cold and ss_bcs_hot_low (``signoff sim
   signoff/lasquad.toml sparams --corner X --samples 0``). The table below
   gives those runs.

   ==============  ==============  =========  =========  ===========
   Corner          Worst state     RMS phase  Mean loss  Return loss
   ==============  ==============  =========  =========  ===========
   tt              1.30 deg        1.70 deg   7.27 dB    12.13 dB
   ff_cold         4.24 deg        3.66 deg   7.03 dB    12.11 dB
   ss_bcs_hot_low  3.69 deg        2.08 deg   8.05 dB    12.21 dB
   ==============  ==============  =========  =========  ===========

   The settle bench at tt reads 1.25 degrees 20 ns after the worst edge
   (``signoff sim signoff/lasquad.toml settle --corner tt --samples 0``).
   With both cores extracted with wire resistance the run took 19 minutes
   on a shared machine, against about 11 minutes before, so the CI time of
   the twelve settle runs must be measured again. The idle bench reads
   0.033 uA at tt.

   The 90 degree core's spacings were first named ARM_GAP and FEED_GAP,
   the names of two spacings of the 180 degree core, so they overrode
   those and drew the 180 degree core 0.4 um wider. They now have names of
   their own, and every run above was repeated with both cores drawn as
   intended.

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

8. Benches
----------

8.1 Register state of the settle bench's final .sp runs
   With every core drawn and the high-pass/low-pass small bits in place,
   the operating point of the final .sp runs started from a singular
   matrix and went through gmin stepping, and at ss_cold, ss_bcs_cold_low
   and ss_bcs_typ the register's flops came out in the wrong state (words
   0111 and 1111 ran as 1000 and 0000), so the post refused those corners.
   The .nodeset lines had never followed the word, because ngspice keeps
   the value that a .nodeset expression has when the deck is read. Each
   slave latch is now pulled to its word through 1 kohm in the .sp runs
   only (1e15 ohm in the transient), and a run of the ss_cold deck gave
   every b level of the four words.

8.2 Settle transient past the bench time limit
   The 136 ns settle transient of the whole chain at a 1 ps gear step, with
   the register on transistors and two cores extracted with wire
   resistance, ran past signoff's 30 minute limit at tt on a loaded
   machine, so the settling row had no value. A run that holds word 1000
   through 12 ns (``step_accuracy`` bench, ``make step-accuracy``) showed
   that gear at 1 ps reads the held word 1.07 degrees from its own .sp,
   trapezoidal at 1 ps 0.29 degree, and every other step and method one
   degree or more. By 20 ns every edge kind had settled to within
   0.002 degree of its end word's held offset. The record was split into a
   48 ns bench (0000 to 0111, then 0111 to 1000) and a 26 ns bench (0000
   to 1111), both on trapezoidal 1 ps steps and both out of reset. The
   edges that end in 1000 or 1111 were the worst at tt, ss_hot, ss_cold
   and ss_bcs_hot_low, 0.30 degree at most. Once all four cores were
   extracted with wire resistance, the 48 ns bench took 29 minutes a corner
   in a fresh clone's CI and two corners ran past the 30 minute limit, so
   both benches now run trapezoidal at 2 ps, which the step-accuracy run
   puts 1.08 degrees from the .sp, in about half the time.

9. Switch bodies and the drawn small bits
-----------------------------------------

9.1 Bits centred on the extractor's body network
   The switch bodies of the drawn 180 and 90 degree cores reached vss
   through the tap rows under the rails, 400 to 420 ohm of extracted
   substrate and tap wiring. The body bench at tt read the extracted
   90 degree bit at 89.73 degrees as extracted and 83.86 degrees with that
   network shorted, and the 180 degree bit at 179.89 and 182.67 degrees,
   with its low-pass return loss falling from 16.7 to 9.8 dB (``make body``
   on those cores). Every switch now sits inside a ptap ring 0.3 um from
   its active and joined gates, whose contacts and Metal1 are broken only
   where the gate strap leaves. A lone 62.4 um switch with such a ring
   extracted at about 15.4 ohm from each finger's body to a common ring
   node and 0.23 ohm from there to the vss label, about 1.3 ohm for the
   switch. The first ring drew its sides from ptap1 PCells, whose contact
   grids overlapped at the corners (Cnt.b) and, on a gap piece too short
   for a contact, were mirrored into the gap. The ring is now drawn from
   Activ, pSD and a contact array of its own, and a piece too short for a
   contact carries none.

9.2 180 and 90 degree cores redrawn with body rings
   The gate feeds of the 180 degree core moved out past the rings (2.8 um
   from the active), a 4 um Metal2 to Metal5 vss bus runs above the arms of
   each half, and each ring reaches it through a 3 um Metal1 and Metal2
   column under the MIM. In the 90 degree core a 3 um frame of Metal1 to
   Metal5 replaced the tap rows, and each ring ties to it beside its
   switch. The body network is now 2.4 and 3.2 ohm per half of the 180
   degree core and 1.8 ohm for the 90 degree core's shunt switches. The
   first redraw overlapped the via arrays of the new bus and of the vss
   join on two grids (V3.a, V4.a, M4.c1 and M5.c1, 128 each), and the
   bus now abuts the join. At the old sizes the tied bodies moved the
   extracted 180 degree bit by +3.85 degrees and the 90 degree bit by
   -7.60 degrees at tt, and over the twelve corners the 180 degree bit read
   +2.74 to +7.72 degrees with 1.33 dB of loss difference and the 90
   degree bit -9.54 to -6.42 degrees (``make bits``). Re-centring both on
   their MIM sizes and inductors in a design loop on the extracted netlist,
   redrawn and extracted twice, gave -4.41 to +4.39 degrees and 0.44 dB for
   the 180 degree bit and -2.48 to +2.50 degrees for the 90 degree bit. A
   smaller series MIM in the 90 degree core came 0.52 um from the series1
   strap's TopMetal1 (MIM.e), and the MIM is now held 0.6 um off it. The
   undersized-capacitor fault could not take a fifth of the new series MIM
   length, which is shorter than the kit's shortest MIM, so it takes that
   shortest length (1.14 um).

9.3 Small bits drawn
   bit22_core and bit45_core are drawn by one function from one placement
   table, with the series arm on the centre line and the two port-shunt
   arms as a mirrored pair. Extraction moved the 22.5 degree bit from
   -0.02 to -3.23 degrees and the 45 degree bit from -0.18 to
   -7.16 degrees at tt, and their loss differences to 0.30 and 0.51 dB at
   ss_hot (``make bits``), because the strips of the off switches add 15
   to 39 fF across them and the wiring adds 12 to 15 percent to every Ron.
   A search over the MIM sizes and inductors alone left the 45 degree bit
   at 2.26 dB of mean loss, so xms and xma were widened as well. The
   drawing met MIM.e between the port straps and the port MIMs, overlapping
   via arrays where the vss columns, rows and tie met, a balance return
   landing on the drain bar's Via2 array, an off-grid switch from a
   4.963 um finger, an off-grid implant from an odd finger width (every
   finger is now a multiple of 10 nm) and TopMetal1 beside xcb, each
   mended in the drawing. The first re-centring reached -0.69 to
   +0.68 degrees for the 22.5 degree bit and -1.85 to +1.72 degrees for the
   45 degree bit, whose shift moves about 3.5 degrees between the MIM
   corners.

9.4 Chain return loss of the four drawn bits
   With all four bits drawn, bodies tied and each bit centred alone, every
   bit kept 10.5 dB or more of return loss, but the cascade of the bits
   read 8.10 dB at ff_cold, and no bit order gave more than 8.74 dB
   (``make bits``, ``make orders``). The reflections of the 180 degree bit
   (10.5 to 11 dB) and of its neighbours lined up. Port shunts alone,
   taken as changes of the neighbours' return inductors, reached 10.2 dB.
   The four bits were then re-centred together. Each inductor of the
   wrappers and each MIM of the cores was scaled by 3 percent in turn in
   copies of the bits deck and the extracted netlists at every corner, the
   chain's return loss, worst state and RMS phase were taken from the
   linear model of those runs, and the sizes that raised the lowest return
   loss with the chain's phase rows held were drawn, extracted and run
   again. The first pass reached 11.16 dB, with the 180 degree bit at
   +7.30 degrees, and the second 11.39 dB at ss_hot, with a worst state of
   5.68 degrees and an RMS phase error of 5.16 degrees at ff_cold. The bits
   then read -5.07 to +5.78 degrees (180), -2.29 to +3.29 degrees (90),
   -1.90 to +1.96 degrees (45) and -0.88 to +1.03 degrees (22.5), and
   the shares that they miss stand in signoff/pending with these figures.
   The 180 degree bit's series arms now resonate at 16.1 GHz at the wcs
   MIM corner, below the 16.4 GHz rule.

10. Gain stage
--------------

10.1 DC blocks too small for stability
   The first blocks of 0.2 to 0.6 pF, with a high-pass output match,
   matched at 12.2 GHz but left both ports nearly lossless at 1 GHz, where
   mu read 1.002. The blocks are now 2.5 pF at the input and 3 pF at the
   output, so that each port still sees the stage's resistors through them
   at 1 GHz, and mu reads 1.10 or more from 1 to 40 GHz.

10.2 Mirror that followed beta
   The base current of the RF device dropped up to 45 mV across the base
   feed at the hot wcs corner, and the collector current spread from 3.45
   to 5.65 mA over the corners. A resistor of 21 times the feed in the
   mirror device's diode loop now drops the same voltage there.

10.3 Stability resting on the ground estimate
   With no base stopper and no inductance in the emitter's ground return,
   mu fell to 0.983 between 30 and 55 GHz at ss_cold, and reached only
   1.049 with 10 pH. A 10 ohm base stopper holds it at 1.05 or more with
   none.

10.4 Slow gain after en
   A 6.8 pF input block, a 2 pF mirror capacitor and a 3 kohm feed took
   about 10 pC from I_REF alone, so the gain was 1.2 dB low at tt and 7 dB
   low at ss_cold 100 ns after en rose. The block, capacitor and feed are
   now 2.5 pF, 1 pF and 2 kohm.

10.5 Channel output match through the stage
   The channel's output sees the stage's S22 and, through its reverse
   transmission (S12 S21 near -5 dB), the shifter's output reflection. A
   stage S22 of 11.5 dB at wcs gave 8.2 dB at the channel's output. The
   output match was re-centred (1.2 nH load, 3 pF block).

10.6 Reference start-up delayed and held on
   The start-up node was first charged after the en edge by a 1.7 uA
   pull-up alone, so with 20 fF on it ss_hot reached its final current
   only 48 ns after en. It is now held at vdd while disabled, and a switch
   on en opens the kick path. A stronger pull-up tried before outran the
   10 uA sink that ends the kick at ff_cold and left the start-up on
   (466 against 213 uA). The pull-up is now a 10 um long device of
   1.7 uA.

10.7 Error amplifier out of headroom and offset by finger width
   An input pair of 10 um left 0.08 to 0.1 V across it at fs, 1.08 V and
   -40 C, and I_REF moved 9.5 percent over the supply. A 4 um pair of 1 um
   length moves it 2.3 percent at worst. Load fingers of 8 um against
   source fingers of 5 um gave 1.7 percent of systematic offset, so every
   PMOS of the reference now has 2 um fingers.

10.8 Mirror emitter wired through single cuts
   The first drawing reached the mirror device's emitter resistor through
   router pads of one via cut a level, and the extraction put 37.6 ohm in
   series with its 220 ohm, which raised the stage's current at tt from
   5.72 to 6.06 mA, over the 6 mA limit. Pads and tracks now carry two by
   two cuts and the wire reads 14.2 ohm (5.61 mA at tt).

10.9 Gain and match lost to the drawn core
   The schematic stage read 9.81 dB of gain at ss_hot and the extracted
   one 8.60 dB, and its input and output return loss fell from 21.6 and
   19.5 dB to 16.8 and 13.3 dB. On the extracted core the channel read
   -0.69 dB of mean gain and 9.28 dB of return loss at ss_hot, and 9.48 dB
   of return loss at ss_cold (``signoff sim signoff/lasquad_rx.toml
   rx_sparams``). Probes on the extracted stage showed why the hot corners
   were short: the mirror ratio fell from 22.4 at tt to 20.9 at ss_hot,
   I_REF rose only 1.52 times from ss_cold to ss_hot, and beta fell to
   about 240 at 105 C with hbt wcs. xrb2 was raised to 63 times xrb, so
   that the ratio rises as beta falls, xre2 was shortened to hold tt under
   6 mA, xrf went from 282 to 306 ohm, and the output and input matches
   were re-centred (xcout 4.5 pF, load 0.9 nH, input 0.52 nH). The channel
   then read +0.23 dB of mean gain and 11.44 dB of return loss at ss_hot,
   and 11.10 dB of return loss at ss_cold. Raising xrb2 alone took tt over
   its current limit before the hot corners gained enough, a longer xre2
   undid the temperature slope, and the match alone moved the gain at
   ss_hot by less than 0.1 dB.
