.. ==========================================================================
..  design_review.rst       review findings on the plan and their cover
.. ==========================================================================

Design review
=============

1. Findings
-----------

The plan was read by reviewers who had no part in it, working concrete cases
by hand. Each finding below gives the failing case, its severity, the fix and
the test or run that covers it. Cover marked *later* belongs to a part that is
not built yet and stands in ``signoff/pending``.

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
       at four corners; ``make bits``; model bench *later*
   * - R2
     - 15 dB of return loss per bit lines up to 8.1 dB for the chain
     - Serious
     - Each bit 20 dB at tt and 18 dB at every corner; chain judged by
       cascade
     - ``return_loss`` at four corners; ``make bits``; model bench *later*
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
     - ``sparams`` at ss_cold, ss_hot and ff_cold; crossings run *later*;
       per-bit corner figures from the model bench *later*
   * - R6
     - Extraction sets pre_layout=0 and moves the 180 degree bit by up to
       7.5 degrees at ff_cold
     - Serious
     - The schematic switches of ``bit180_core`` already carry pre_layout=0;
       re-centring on the first extraction *later*
     - ``bit180`` and ``sparams`` with the extracted core *later*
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
     - model bench at four corners *later*
   * - R10
     - The register, driver and gates are never run together on transistors,
       so a metastable start would leave both switch sets half on
     - Moderate
     - Settle bench through the register's routed netlist from a vdd ramp
       with rst_n low
     - settle run through the register *later*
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
