.. ==========================================================================
..  design_review.rst       review findings on the plan and their cover
.. ==========================================================================

Design review
=============

1. Findings
-----------

The plan was read by reviewers who had no part in it, working concrete cases
by hand. Each finding below gives the failing case, its severity, the fix and
the test or run that covers it. Section 2 holds the findings
on the first cut of the chain and on the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bit phase shares of 5.0, 3.0, 2.0 and 1.5 degrees of one sign put word
       1111 at 11.5 degrees, above the 11.25 degree state limit
     - Serious
     - Shares cut to 4.0, 2.5, 1.5 and 1.0 degrees, 2.25 degrees kept for
       interaction and extraction
     - ``sparams`` rows ``states_typical``, ``states`` and ``phase_error``
       at every corner and crossing; each bit's phase-shift error against
       its share from the ``model`` bench at every corner
       (Lasquad datasheet, section 5)
   * - R2
     - 15 dB of return loss per bit lines up to 8.1 dB for the chain
     - Serious
     - Each bit 20 dB at tt and 18 dB at every corner; chain judged by
       cascade
     - ``return_loss`` at every corner and crossing; each bit's return loss
       beside the chain's from the ``model`` bench at every corner
   * - R3
     - Plain high-pass/low-pass values in an embedded arm resonate in band,
       so the 90 degree bit's shunt arm shorts to vss
     - Serious
     - Every embedded C' is about half the plain capacitor, so the arms
       resonate near 17.3 GHz
     - ``make bits`` at tt
   * - R4
     - A 180 degree shift with some samples at -179.x degrees gives a sigma
       near 156 degrees
     - Serious
     - The shift is printed as 180 plus the wrapped difference from 180
     - ``test_shift_about_180_does_not_fold`` (179.5 and -179.5 degrees give
       0.71); ``bit180_spread`` at tt
   * - R5
     - The 10 percent MIM corner moves an embedded arm's net element by
       20 percent, about 4.3 and 2.9 degrees in the 180 and 90 degree bits
     - Serious
     - Corner error budgeted with that factor, C' takes a share from the
       switch off-capacitance
     - ``sparams`` at ss_cold, ss_hot, ff_cold and the eight crossings;
       per-bit figures of the ``model`` bench at every corner
       (Lasquad datasheet, section 5)
   * - R6
     - Extraction sets pre_layout=0 and moves the 180 degree bit by up to
       7.5 degrees at ff_cold
     - Serious
     - The schematic switches of ``bit180_core`` carry pre_layout=0; the
       drawn core was extracted and re-centred on its MIM sizes and the
       wrapper's inductors
     - ``bit180`` and ``sparams`` with the extracted core at every corner;
       ``bit180_slice`` (extracted bit alone)
   * - R7
     - Carrying the small bits' series capacitance in switch off-capacitance
       needs switches of several millimetres and gate constants near 26 ns
     - Serious
     - Series capacitance in cap_cmim, switches under about 300 um, junction
       capacitance counted as shunt capacitance
     - ``make bits``; ``settle`` at ss_hot; ``idle`` at tt
   * - R8
     - Inter-bit nets float in words such as 1000 and keep the charge of
       the last edge for microseconds
     - Moderate
     - An inductive return on every node in every word, never through a
       neighbour's port
     - ``test_every_node_returns_to_vss_in_every_word`` (all 16 words of the
       chain netlist); ``settle`` against the ``.sp`` of each target word
   * - R9
     - A 20 fF estimate on an inter-bit net in the top netlist shifts every
       state by about 2.2 degrees unseen by the block runs
     - Moderate
     - Inter-bit estimates sit in the wrappers, half at each port; the top
       netlist holds only bits and drivers
     - ``model_phase`` and ``model_gain`` at every corner and crossing
       (at most 3e-5 degree and 3e-6 dB, because the chain is exactly the
       cascade of the block runs); the planted ``swapped_hp_lp`` fault
       fails ``model_phase`` by 43 to 47 degrees
   * - R10
     - The register, driver and gates are never run together on transistors,
       so a metastable start would leave both switch sets half on
     - Moderate
     - Settle bench through the register's synthesised netlist in the
       PDK's standard-cell SPICE (four sg13g2_dfrbpq_1), from a vdd_logic
       ramp with rst_n low. The routed netlist adds 12 buffers and 5 hold
       delay cells, which this bench leaves out
     - ``settle`` at every corner and crossing (row ``settling``), which
       fails on a b pin between 10 and 90 percent of vdd_logic after reset;
       ``test_b_pin_at_mid_level_fails``
   * - R11
     - Gate leakage alone exceeds a 0.1 uA share, and a 5 ns average taken
       too soon includes gate charging
     - Moderate
     - Share of 0.7 uA, each word held 15 gate time constants before the
       average
     - ``idle`` at tt; ``test_idle_current_only_from_the_last_stretch``
   * - R12
     - Junctions at 0 V clamp a 50 ohm node near +4 dBm, below the +8 dBm
       stretch row
     - Moderate
     - Clamp recorded; a biased RF path is taken up after the specification
       is met
     - ``p1db`` at tt, printed as a stretch row
   * - S1
     - The settle bench switched only 0111 to 1000 and back, where the bits'
       remaining errors cancel; 5 percent left on every bit reads 1.1
       degrees there and 16.9 degrees from 0000 to 1111
     - Serious
     - The bench also switches 0111 to 0000, 0000 to 1111 and 1111 to 0000,
       and prints the largest error over all edges
     - ``settle`` at four corners (row ``settling``);
       ``test_phase_step_of_known_time``

2. Findings on the first cut and the revised plan
-------------------------------------------------

The landed first cut was simulated at its corners, at the crossings of MOS
against MIM corners and with added parasitics, and the revised plan was
checked against those figures. Each finding gives its failing case, the fix
made at its cause and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The 90 degree bit's series arm resonated at 13.5 GHz, so the MIM
       corner moved its net element by about 50 percent; ff switches with
       wcs MIMs at -40 C and 1.08 V gave a worst state of 12.43 degrees
     - Serious
     - Every embedded arm resonates at 16.4 GHz or above at wcs (each core
       file tables its arms); series and shunt arms take alike MIM
       fractions; eight crossings are corners of ``signoff/lasquad.toml``
     - Every row at the eight crossings in CI; ``make bits`` at all twelve
       corners
   * - D2
     - 10 fF on the end shunts moved the 180 degree bit 7.5 degrees, and
       20 pH of ground moved it 3.2 degrees
     - Serious
     - Shunt arms turned round, so the winding and source junction sit
       across the inductor; floorplan wire estimates in the schematic;
       ground and lead inductance estimates in every wrapper; the drawn
       core is extracted and re-centred on its MIM sizes
     - ``make sensitivity`` (Lasquad datasheet, section 10.5); the chain
       with the extracted core at every corner
   * - D3
     - The chain read 11.58 dB of return loss while every bit alone had
       18.4 dB or more, because high-pass reflections lined up
     - Serious
     - Each bit's match is judged through the T-matrix cascade of the block
       runs at every corner, and the bit order is chosen on that cascade
     - ``return_loss`` at every corner; cascade columns of ``make bits``;
       ``test_reflections_between_bits_interact``
   * - D4
     - With 2 fF/nH of winding capacitance the chain failed at tt, and the
       22.5 degree bit's 9.42 nH return formed a tank at 12.2 GHz
     - Serious
     - ``ind_q15`` is a pi model with the winding capacitance of a
       TopMetal2 spiral at each terminal; every bit was rebuilt around it
       with no inductor above 1.3 nH, and multi-nH returns became rppd
     - Every row; ``make sensitivity``;
       ``test_winding_estimate_of_known_spirals``
   * - D5
     - At +4 dBm in word 1111 an off drain swung from -0.80 to +1.07 V
     - Moderate
     - Higher arm resonances; the p1db bench prints the drain-source range
       of every off switch and its peak
     - ``p1db`` at tt (``off_switch_vds_peak_v``);
       ``test_p1db_command_takes_the_lower_word``
   * - P1
     - Series arms at 80 percent MIM against half-switch shunts moved the
       180 degree bit 4.3 degrees at ss_cold
     - Serious
     - As D1
     - As D1
   * - P2
     - A flat 22 dB return-loss share per bit holds only within about
       3 percent of centre C'
     - Serious
     - As D3
     - As D3
   * - P3
     - The 180 degree bit's end-shunt C' is fixed near 54 fF, so 10 fF moves
       it about 3.75 degrees a side
     - Serious
     - The end shunts are turned round and keep their winding out of C';
       the 2 fF figure of every node is measured, and the drawn core is
       re-centred on its extraction
     - ``make sensitivity``; the extracted chain at every corner
   * - P4
     - One inductor sets both states of an arm, so the wrapper's inductors
       cannot re-centre a bit after extraction
     - Serious
     - Re-centring is done on the MIM sizes of ``spice/bit180_core.spice``,
       which the layout script reads, so a re-centring is a schematic
       change and a redraw
     - ``signoff/bit180_slice.toml`` (LVS of the redrawn core); the
       extracted chain at every corner
   * - P5
     - The planted capacitor fault patched ``bit180_core``, which the chain
       stops simulating once the extracted core is used
     - Serious
     - The fault now undersizes a MIM of the 90 degree bit, which stays
       schematic
     - ``faults`` in CI (``spec:states_typical``)
   * - M1
     - A Touchstone set written with ``R 100`` gave the figures of a 50 ohm
       set
     - Serious
     - Sets of another reference impedance are renormalised to 50 ohm
     - ``test_other_reference_impedance_is_renormalised``
   * - M2
     - \|S21\| = 0 printed an infinite loss with exit 0, a number cut to
       ``5.213093e-0`` was read, a power sweep with a point missing passed,
       15 or 17 states were taken, and an option line with no data ended in
       a traceback
     - Serious
     - Non-finite figures, \|S\| above 1, numbers written in other digits
       than the rest, missing power points, any count of states but 16 and
       a file with no data are refused with a one-line message
     - ``test_bad_touchstone_fails``,
       ``test_zero_transmission_prints_no_figure``,
       ``test_other_state_counts_fail``,
       ``test_p1db_with_a_power_point_missing_fails``
   * - M3
     - The tests' data were reciprocal, alike at both ports and flat, so
       using S12, one port, max for min, a band mean or 11.7 GHz all passed,
       and the reverse-order test reversed its list twice
     - Moderate
     - Non-reciprocal, unequal-port, frequency-dependent cases on which
       each slip moves a figure; the states are fed as a mapping in reverse
       order, and swapping two words must change the figures
     - ``test_known_state_errors``, ``test_bit_shift_error_and_sign``,
       ``test_states_fed_in_reverse_give_same_figures``

3. Findings on the drawn slice
------------------------------

The drawn 180 degree core was extracted with wire resistance and the
measurement tool was run on held-out sets. The findings below give the
failing case and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - One or two via cuts per level added 20 to 42 ohm to every arm of
       ``bit180_core`` (series1 to mid 40.8 against 3.04 ohm), and the chain
       at tt read 13.90 dB of loss and 39.1 degrees of worst state error
     - Serious
     - Straps 5 um or wider on the upper metals, a via array at every level
       change, and every drawn RF core extracted with wire resistance
       (``parasitics = "rc"``) in every configuration that lists it
     - Row ``arm_wiring`` (``resistance`` bench, each arm's wiring against a
       quarter of its switch's Ron) and ``make resistance``; the chain rows
       at every corner with ``bit180_core`` and ``bit90_core`` extracted
       with wire resistance
   * - L2
     - The routing channel put 223 fF of wiring on ``bit180_core`` against
       end-shunt C' of 89 fF, and extraction moved the bit +16 degrees
     - Moderate
     - Short straps along the signal axis, the bit re-centred on its
       extracted netlist
     - Figure ``CELL.wiring_fF`` of each drawn cell in the datasheet's
       table of drawn cells
   * - L3
     - Metal stacked beside every switch finger would add 0.35 to 0.5 fF of
       drain-to-source capacitance per um of width
     - Serious
     - Strips doubled in Metal2 only, drain and source gathered by
       via-arrayed bars at opposite ends of the fingers; the coupling that
       remains (about 0.29 fF/um) is counted in C'
     - ``make bits`` on the extracted cores at every corner and crossing
       (Design failures, section 6)
   * - C1
     - The 22.5 and 45 degree bits were loaded lines, low-pass pi networks
       in both states
     - Serious
     - Embedded high-pass/low-pass pi networks with a fixed return
       inductor at each port, after three recorded attempts
       (Design failures, section 7); each core's file tables
       its high-pass and low-pass elements
     - Every chain row at every corner and crossing with these bits;
       the missed shares stand in ``signoff/pending``
   * - T1
     - A valid Touchstone set in plain decimals, or with numbers of
       different lengths, was refused
     - Moderate
     - Every Touchstone 1.x number is read, and truncation is caught by the
       structure (nine numbers a row, the last row ended by a newline, the
       frequency grid)
     - ``test_other_number_forms_read_the_same_set`` (MA, DB and RI sets of
       known answer), ``test_truncated_by_structure_fails``
   * - B1
     - Netlists extracted with wire resistance make every bench slower,
       and the settle transient most of all
     - Moderate
     - Every bench is costed again in a fresh clone's CI run
     - The README gives the CI time of a fresh clone
   * - U1
     - Magic joins every switch body to vss through the tap diffusion and
       rail wiring that it extracts, 400 to 420 ohm in ``bit180_core``, and
       the MIM sizes were centred on it. With that network shorted the
       extracted 180 degree bit moved 2.78 degrees and its low-pass return
       loss fell from 16.7 to 9.8 dB, and the 90 degree bit moved
       5.86 degrees against its 2.5 degree share
     - Serious
     - A ptap ring 0.3 um around the active and gates of every switch,
       joined to the core's vss pin through wide metal, so that the body
       network is a few ohm set by the drawing, and every drawn bit centred
       on it
     - Rows ``body_shift``, ``body_return_loss`` and
       ``body_loss_difference`` at tt (``body`` bench, ``make body``), each
       drawn bit with its vss-to-vss network as extracted, shorted and at
       ten times; the datasheet's section 10.3 tables the runs
   * - W1
     - In ``bit22_core`` and ``bit45_core`` the high-pass switch sits behind
       the series MIM and the port-shunt switches behind their MIMs, so no
       DC path from port to port runs through them and the resistance run
       stops with "not a port"
     - Serious
     - The inner nodes (``balance``, ``shunt1``, ``shunt2``) are labelled
       as pins of the drawn cores, so that the DC run reaches every switch
     - Row ``arm_wiring`` over every arm of all four cores
       (``resistance`` bench, ``make resistance``)
   * - W2
     - Twelve settle transients of 136 ns at a 1 ps step took 15 to
       20 minutes each in two waves on 8 cores, and the configurations ran
       one after another, so CI took 48.5 minutes
     - Serious
     - Each settle record is cut to the edges that can be the worst (a
       48 ns bench and a 26 ns bench out of reset), the step and method are
       set by the step-accuracy run, and the configurations of
       ``make check`` run side by side. No row is cut
     - Rows ``settling`` and ``settling_0000_1111`` at every corner and
       crossing; the README gives the CI time of a fresh clone
   * - W3
     - Gear integration raises the apparent 12.2 GHz by 0.2 to 0.7 percent
       at 1 to 4 ps steps, which reads as unsettled phase, and a comparison
       with the finest step hides the finest step's own offset
     - Serious
     - One word is held through a transient of the chain and its phase is
       compared with its own .sp at 1, 2 and 4 ps with gear and trapezoidal
       integration. Gear at 1 ps read 1.07 degrees, trapezoidal at 1 ps
       0.29 degree and at 2 ps 1.08 degrees. Trapezoidal at 1 ps ran past
       the bench time limit on the four extracted cores, so the settle
       benches run trapezoidal at 2 ps and carry 1.08 degrees of integrator
       offset against the 5 degree limit
     - ``step_accuracy`` bench (``make step-accuracy``) at tt, and the
       offset of each held word printed before every edge of the settle
       benches
   * - W4
     - A body cover that measures the shift alone misses the match, which
       lost 6.9 dB in the low-pass state of the 180 degree bit with its body
       network shorted
     - Serious
     - The cover holds each state's return loss, taken up to 20 dB, within
       1.5 dB and the loss difference within 0.1 dB as well. The bodies are
       tied by rings, so no isolated well and no well junction is needed
     - Rows ``body_return_loss`` and ``body_loss_difference`` at tt

4. Findings on the gain stage
-----------------------------

The plan of the gain stage was read against the shifter's measured loss and
match before the stage was designed. The findings below give the failing
case and its cover in signoff/lasquad_rx.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A stage matched by inductive degeneration has a transconductance of
       about 82 mS at an fT of 100 GHz, so 5.5 mA is swung fully by 67 mV
       at its input and the channel compresses near -13 dBm
     - Serious
     - Gain, match and compression set by rppd shunt feedback and emitter
       degeneration
     - Row ``channel_p1db`` at tt (``rx_p1db``, -3 dBm or more)
   * - G2
     - A bias mirror fed from vdd through a resistor carries vdd - VBE,
       which falls to about 40 percent at 1.08 V and -40 C
     - Serious
     - A self-biased PTAT reference with its start-up, and the gain window
       judged at ss_cold (1.08 V, -40 C, hbt wcs) and ff_cold (1.32 V, hbt
       bcs) with the shifter's own loss there
     - Rows ``channel_gain`` and ``reference_startup`` at every corner and
       crossing
   * - G3
     - Behind a DC block and a reactive match a port is nearly lossless at
       0.1 GHz, so mu is about 1.0002 there by construction
     - Serious
     - mu and mu' held from 1 to 40 GHz, the smallest mu from 0.1 GHz
       printed, and the en transient checked for any output but the tone
     - Rows ``stage_stability`` and ``stage_quiet`` at every corner and
       crossing, figure ``amp_sparams.min_mu_from_100mhz``
   * - G4
     - The shifter's worst 11.40 dB and a stage input at 10 dB line up to
       9.2 dB in some word
     - Moderate
     - The stage's input return loss 14 dB or more, and the channel judged
       as a whole
     - Rows ``stage_input_return_loss`` and ``channel_return_loss`` at
       every corner and crossing
   * - G5
     - An inductively degenerated input rests on about 40 pH, and 20 pH of
       unmodelled ground moves its return loss to 9.5 dB
     - Moderate
     - Resistive degeneration, and the stage's return-loss rows held with
       the wrapper's ground estimate at half again its value
     - ``amp_sparams`` runs the stage with ``ground=1.5`` as well and
       judges the worse
