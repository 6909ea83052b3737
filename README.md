<!-- The results tables of section 2 are written by doc/make_datasheet.py (make datasheet), and the rest is written by hand. -->
# Lasquad

Lasquad is a 4-bit passive phase shifter IP for the 11.7 to 12.7 GHz receive channel of an imaging radar, in the IHP SG13G2 open PDK. Four embedded-switch high-pass/low-pass bits (22.5, 45, 90 and 180 degrees) are cascaded between two 50 ohm ports. In every bit the off-state capacitance of the sg13_lv nMOS switches is a filter element, not a parasitic. A CMOS driver slice per bit sets each switch gate through its own 2.5 kohm rppd resistor, and the 4-bit control word is a pin. Inductors are lumped models with a Q of 15 at 12.2 GHz, kept outside the drawn cores.

## 1. Block diagram

Bit k is high-pass when b_k is 0 and low-pass when it is 1, so word 0000 is the reference state and word n lags it by n x 22.5 degrees. The bit order is the one that gives the highest return loss in the T-matrix cascade of the bits' own runs over every corner and crossing, with all four cores extracted with wire resistance. `make orders` on the runs of `make bits` at all twelve corners ranks it first with 11.40 dB at ss_hot and a worst-state error of 5.68 degrees, against 11.08 dB for the next order, bit22, bit180, bit45, bit90.

```
            b0          b3          b2          b1
            |           |           |           |
         [drv]       [drv]       [drv]       [drv]
          hp lp       hp lp       hp lp       hp lp
rfin --[ bit22 ]---[ bit180 ]---[ bit90 ]---[ bit45 ]-- rfout
```

The macro `lasquad` (spice/lasquad.spice) has the following ports.

| Port | Direction | Description |
|---|---|---|
| rfin, rfout | inout | RF ports, 50 ohm, returned to vss at DC inside the macro |
| b3, b2, b1, b0 | input | Control word, CMOS levels on vdd (b0 = 22.5, b3 = 180 degrees) |
| vdd | supply | Driver supply, 1.08 to 1.32 V |
| vss | supply | Ground and substrate |

Each inductor is a lumped pi model with a Q of 15 at 12.2 GHz and the winding capacitance of an octagonal TopMetal2 spiral at each terminal (spice/ind_q15.spice, `python -m lasquad_measure.spiral` for the geometry). The four bit cores (`bit22_core`, `bit45_core`, `bit90_core`, `bit180_core`) and the driver slice (`drv`) are drawn by layout/slice.py from the kit's PCells, with every size read from their netlists, and the chain is simulated with all five extracted. The bit cores are extracted with wire resistance as well as capacitance, and `drv` with capacitance only. Every switch sits inside its own ptap body ring, tied to the core's vss pin through wide metal, so that its body is set by the drawing.

The real-number model (model/lasquad_model.sv) holds each bit's two-port in both states from block runs at the same corner, each bit wrapper with its own driver between 50 ohm ports. It cascades their T-matrices in chain order, so the reflections between bits are kept. After a word edge each changed bit moves exponentially from its old to its new two-port with the time constant of its slowest switch gate, evaluated every 100 ps. The `model` bench runs the blocks and the transistor chain, builds the model with Verilator and compares the two at 12.2 GHz. The module `lasquad_model` has the following ports.

| Port | Direction | Description |
|---|---|---|
| b[3:0] | input | Control word |
| phase_deg, gain_db | output real | S21 at 12.2 GHz at the present time |
| settled | output | Every bit has reached the two-port of its present state |
| +blocks=PATH | plusarg | Block file written by the `model` bench, read at time zero |

A truncated or garbled block file stops the model with $fatal, so no default value ever stands in for a block.

In the receive channel the block file also holds the gain stage's two-port, simulated alone between 50 ohm ports with en high, and the model cascades it after the last bit as one more T-matrix. The stage has gain, so its matrix is not held to passivity, while each bit's still is. `python -m lasquad_measure.model --channel` runs the stage block as well and holds the model against the transistor channel of benches/rx_sparams.sp, with the same figures and comparison file as the `model` bench.

In the receive channel `lasquad_rx` the shifter is followed by the gain stage `lasquad_amp`, which recovers its loss.

```
                 b3  b2  b1  b0               en
                  |   |   |   |                |
rfin ---[ lasquad, 4-bit shifter ]--- mid ---[ lasquad_amp ]--- rfout
```

The gain stage `lasquad_amp` is one npn13G2 in common emitter with resistive shunt feedback and emitter degeneration, and MIM DC blocks at both ports keep its bias off the shifter. Its bias comes from a PTAT reference with a start-up path inside the drawn core `lasquad_amp_core`, mirrored into the base, and en gates both the reference and the mirror. The inductors and the emitter's ground-return estimate are in the wrapper. The channel `lasquad_rx` (spice/lasquad_rx.spice) has the following ports.

| Port | Direction | Description |
|---|---|---|
| rfin | inout | RF input, the shifter's rfin, 50 ohm, returned to vss at DC inside the macro |
| rfout | output | RF output of the stage, 50 ohm, AC-coupled inside |
| b3, b2, b1, b0 | input | Control word, as on the shifter |
| en | input | CMOS level on vdd, 1 turns the stage's bias on |
| vdd | supply | Supply of the drivers and the stage, 1.08 to 1.32 V |
| vss | supply | Ground and substrate |

A word register, `lasquad_ctrl` (rtl/lasquad_ctrl.sv), is placed in front of the macro, so that every channel of an array changes state on one edge of its load strobe. It has the following ports.

| Port | Direction | Description |
|---|---|---|
| word[3:0] | input | Requested state |
| load | input | Rising edge copies word to b |
| rst_n | input | Asynchronous reset to the reference state 0000 |
| b[3:0] | output | To the macro's b pins |
| vdd_logic | supply | Logic supply, 1.08 to 1.32 V, kept apart from vdd so that the register's leakage is not counted as driver current |

Synthesis maps the register to four sg13g2_dfrbpq_1 flip-flops. `make ctrl-netlist` writes them as the subcircuit `lasquad_ctrl` in build/ctrl/lasquad_ctrl.spice, with the ports in the order word3 word2 word1 word0 load rst_n b3 b2 b1 b0 vdd_logic vss, and every instance takes its pin order from the kit's standard-cell SPICE. The settle bench runs the chain through this netlist.

## 2. Results

The chain is judged at the four locked corners and at eight crossings of MOS against MIM corners, which are corners of signoff/lasquad.toml, so every row holds at all twelve (Lasquad datasheet, section 3). The first cut failed the state and return-loss rows at ff_wcs_cold_low and the return-loss row at ff_wcs_cold_high, and came within 1 degree or 1 dB of a limit at the others. All eight crossings are kept.

<!-- generated: headline -->
The table below holds the worst figure of each row over its corners or samples, from `signoff run signoff/lasquad.toml`, which ended in SIGNOFF PASS. Source chain is the schematic with `bit180_core`, `bit90_core`, `bit22_core` and `bit45_core` extracted from their layout with wire resistance and `drv` with capacitance only, slice each drawn bit with its driver alone, extracted cores the DC resistance of the cores' switched arms, and model the real-number model against the chain.

| Row                                                                                                                         |         Limit |        Worst | At                      | Source          | Status           |
|-----------------------------------------------------------------------------------------------------------------------------|--------------:|-------------:|-------------------------|-----------------|------------------|
| Worst state error at 12.2 GHz, 16 states, typical corner                                                                    | max 11.25 deg |     1.87 deg | tt                      | chain           | met              |
| Worst state error at 12.2 GHz, 16 states                                                                                    | max 11.25 deg |     5.68 deg | ff_cold                 | chain           | met              |
| RMS phase error, 16 states, 11.7 to 12.7 GHz                                                                                |    max 10 deg |     5.15 deg | ff_cold                 | chain           | met              |
| RMS amplitude error, 16 states, 11.7 to 12.7 GHz                                                                            |      max 1 dB |      0.47 dB | ss_hot                  | chain           | met              |
| Mean insertion loss over 16 states at 12.2 GHz                                                                              |     max 15 dB |      9.25 dB | ss_hot                  | chain           | met              |
| Input and output return loss, 16 states, 11.7 to 12.7 GHz                                                                   |     min 10 dB |     11.40 dB | ss_hot                  | chain           | met              |
| Sigma of the 180 degree bit's phase shift at 12.2 GHz, mismatch                                                             |   max 1.5 deg |    0.028 deg | tt, sigma of 30 samples | slice           | met              |
| Phase distance from final value 20 ns after a control-word edge                                                             |     max 5 deg |     1.46 deg | ss_bcs_hot_low          | chain           | met              |
| Static driver supply current, worst state                                                                                   |      max 1 uA |     0.040 uA | tt                      | chain           | met              |
| Model against transistors, phase of S21 at 12.2 GHz, worst state                                                            |     max 2 deg | 0.000032 deg | ff_cold                 | model           | met              |
| Model against transistors, magnitude of S21 at 12.2 GHz, worst state                                                        |    max 0.3 dB |  0.000002 dB | ff_hot_low              | model           | met              |
| Input 1 dB compression from transient, worst state                                                                          |     min 8 dBm |     6.19 dBm | tt                      | chain           | missed (stretch) |
| RMS phase error, 16 states, 11.7 to 12.7 GHz, typical corner                                                                |     max 6 deg |     2.81 deg | tt                      | chain           | met (stretch)    |
| Phase distance from final value 20 ns after the 0000 to 1111 edge, out of reset                                             |     max 5 deg |     1.37 deg | ss_hot                  | chain           | met              |
| Worst state error at 12.2 GHz, every one of 20 mismatch samples of the chain                                                | max 11.25 deg |     1.97 deg | tt sample 2             | chain           | met              |
| Sigma of word 1111's lag relative to word 0000 at 12.2 GHz, 20 mismatch samples                                             |   max 1.5 deg |    0.053 deg | tt, sigma of 20 samples | chain           | met (stretch)    |
| Wiring resistance of the worst switched arm over its switch's own Ron, drawn cores                                          |      max 0.25 |       0.1618 | tt                      | extracted cores | met              |
| Largest move of a drawn bit's shift with its body network shorted or at ten times, over a third of its phase share          |         max 1 |       0.4133 | tt                      | extracted cores | met              |
| Largest move of a drawn bit's return loss in either state, taken up to 20 dB, with its body network shorted or at ten times |    max 1.5 dB |      1.22 dB | tt                      | extracted cores | met              |
| Largest move of a drawn bit's loss difference with its body network shorted or at ten times                                 |    max 0.1 dB |     0.079 dB | tt                      | extracted cores | met              |
<!-- end generated -->

The receive channel and the gain stage are judged by signoff/lasquad_rx.toml at the same twelve corners, each with the HBT corner set alongside the passives.

<!-- generated: headline_rx -->
The table below holds the worst figure of each row of the receive channel over its corners, from `signoff run signoff/lasquad_rx.toml`, which ended in SIGNOFF PASS. Source channel is `lasquad_rx` with `bit180_core`, `bit90_core`, `bit22_core`, `bit45_core` and `lasquad_amp_core` extracted from their layout with wire resistance and `drv` with capacitance only, stage the gain stage alone between 50 ohm ports, and model the real-number model against the channel.

| Row                                                                                                |      Limit |        Worst | At              | Source  | Status |
|----------------------------------------------------------------------------------------------------|-----------:|-------------:|-----------------|---------|--------|
| Channel input 1 dB compression at 12.2 GHz from transient, word 0000                               | min -3 dBm |    -1.31 dBm | tt              | channel | met    |
| Channel gain at 12.2 GHz, mean over the 16 words                                                   |  0 to 4 dB |     +0.23 dB | ss_hot          | channel | met    |
| Channel gain across 11.7 to 12.7 GHz, peak to peak, worst word                                     | max 1.5 dB |      1.06 dB | ss_hot          | channel | met    |
| Channel RMS phase error over the 15 shifted words, worst frequency in band                         | max 10 deg |     5.30 deg | ff_cold         | channel | met    |
| Channel RMS amplitude error over the 16 words, worst frequency in band                             |   max 1 dB |      0.45 dB | ss_hot          | channel | met    |
| Channel input and output return loss, 16 words, 11.7 to 12.7 GHz                                   |  min 10 dB |     11.10 dB | ss_cold         | channel | met    |
| Gain stage input return loss across the band, ground estimate as drawn and at half again           |  min 14 dB |     17.99 dB | ss_cold         | stage   | met    |
| Gain stage output return loss across the band, ground estimate as drawn and at half again          |  min 10 dB |     16.59 dB | ss_cold         | stage   | met    |
| Gain stage stability, smaller of mu and mu' from 1 to 40 GHz                                       |   min 1.05 |      1.06861 | ff_wcs_cold_low | stage   | met    |
| Stage current 2 us after a vdd ramp of 1 us and of 100 us, en high, from its final value           |   max 10 % |   0.000013 % | ss_bcs_cold_low | stage   | met    |
| Stage gain at 12.2 GHz 100 ns after en rises, from that of the enabled stage                       | max 0.5 dB |     0.010 dB | fs_wcs_cold_low | stage   | met    |
| Stage output other than the 12.2 GHz tone over the last 2 ns of the en transient, against the tone | max -30 dB |    -36.47 dB | ss_bcs_cold_low | stage   | met    |
| Stage supply current with en high, reference included                                              |   max 6 mA |      5.89 mA | tt              | stage   | met    |
| Stage supply current with en low, from a transient                                                 |   max 1 uA |    0.0028 uA | tt              | stage   | met    |
| Gain stage noise figure at 12.2 GHz, estimate from .noise                                          |   max 5 dB |      4.20 dB | tt              | stage   | met    |
| Model against transistors, channel S21 phase at 12.2 GHz, worst word                               |  max 2 deg | 0.000037 deg | ff_hot_low      | model   | met    |
| Model against transistors, channel S21 magnitude at 12.2 GHz, worst word                           | max 0.3 dB |  0.000009 dB | tt              | model   | met    |
<!-- end generated -->

Each drawn bit alone with its driver is judged by a slice configuration of its own (`signoff run signoff/bitNN_slice.toml`): DRC, LVS and extraction with wire resistance of the core, and the extracted bit's phase-shift error at tt against its share, with the 180 degree bit's mismatch in its place. The drawn core of the gain stage is judged in the same way by signoff/amp_slice.toml. The Lasquad datasheet holds every figure by corner, the error budget per bit, mismatch, switching, linearity, the control register, the drawn cores, and the gain stage and channel (section 11).

The model agrees with the chain to about 1e-5 degree and 1e-5 dB at every corner, because the top netlist holds only the bit wrappers and their drivers, so the chain is exactly the cascade of the block runs. The planted swap of one driver's hp and lp nets fails the model's phase row by 43 to 47 degrees. The register's bench, reset test and flow rows are met (Lasquad datasheet, section 9), and the settle row is judged with the register's netlist on transistors in front of the macro at every corner.

The design aims at 2 degrees of margin on the state and RMS phase rows and 1.5 dB on return loss at the worst corner. Return loss is the thinnest row. With the bodies tied and every bit drawn, the bits centred one at a time cascaded to only 8.10 dB at ff_cold, so the four bits were re-centred together on the chain's return loss (Design failures, section 9.4). The cascade of `make bits` then reads 11.39 dB at ss_hot, 0.11 dB short of the 1.5 dB aim, while the state and RMS phase rows keep more than 5 degrees of margin.

## 3. Bits and their shares

Each bit is held to a share of the error budget at every corner and crossing across the band. The datasheet tables every bit against its share at every corner from the model bench (section 5), and `make bits` runs the bits alone while designing. The shares still missed stand in signoff/pending with their figures. Every bit misses its phase share at some corner (the 180 degree bit by up to 1.78 degrees), because the phase shares gave way to the chain's return loss. The chain rows hold with them, because the bits' errors at 12.2 GHz and their signs at each corner do not add up to the worst case of the budget.

## 4. Use

Two commands cover the work. `make` sets up the Python environment and runs the main job, the 16-word S-parameter sweep at tt, printing the results table. `make check` draws the cores, writes the register's netlist, runs the measurement tests and `signoff run` on every configuration in signoff/ side by side, and fails unless every run ends in SIGNOFF PASS or SIGNOFF OPEN. Only a run whose last line is SIGNOFF PASS is signed off.

In a fresh clone with an empty HOME, `.ci/run` (which calls `make check`) took 59 minutes on 8 cores at commit 478280a and 57 minutes at e65f3a6, and all seven configurations ended in SIGNOFF PASS both times. That is still about twice the 30 minute aim. The settle transients and the compression sweep now run with ngspice's KLU solver, which read the same figures about 30 percent faster on the four extracted cores, and the compression sweep takes 8 powers in each word instead of 16 (13 minutes alone at tt, 15 minutes in that run, +6.19 dBm in word 1111 as before). The two settle benches remain the longest part, at about 18 and 5 minutes a corner at all twelve corners with lasquad.toml and lasquad_rx.toml running side by side, and the planted faults of lasquad.toml add 12 minutes after its rows.

The other targets are tools of the design work.

| Target | Does |
|---|---|
| `make bits` | Each bit alone with its driver at every corner and crossing (or `CORNER=name`), with its phase-shift error, return loss, loss difference and the chain cascade of the bit runs |
| `make sensitivity` | The change of each bit's shift for 2 fF on one core node at a time and for half again its ground estimates |
| `make resistance` | The DC wiring resistance of every switched arm of the drawn cores against its switch's Ron |
| `make body` | Each drawn bit at tt with its body network as extracted, shorted and at ten times |
| `make step-accuracy` | The transient phase of a held word against its `.sp` for 1, 2 and 4 ps steps, gear and trapezoidal |
| `make orders` | The chain cascade of the last `make bits` run in every bit order, best first |
| `make layout` | build/layout/bit22_core.gds, bit45_core.gds, bit90_core.gds, bit180_core.gds, drv.gds and lasquad_amp_core.gds from their netlists, with their sizes in size.txt |
| `make layout-plots` | The PNG views of the drawn cells in doc/plots |
| `make plots` | The phase and loss plots in doc/plots from a new tt sweep |
| `make datasheet` | The tables of doc/datasheet.md and section 2, and the plots in doc/plots, from the runs in build/ (no simulation) |
| `make ctrl-netlist` | build/ctrl/lasquad_ctrl.spice, the register synthesised by Yosys on the kit's standard cells |

`make datasheet` reads the runs that `make check` and `make sensitivity` leave in build/ and rewrites the text between the "generated" markers of doc/datasheet.md and of this file with doc/make_datasheet.py. A figure that is missing fails it, unless its row stands in signoff/pending, in which case it is printed as not yet built.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| signoff | The sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 | Simulation, with the PDK's OSDI models |
| IHP SG13G2 PDK | Under $PDK_ROOT/ihp-sg13g2, with its KLayout PCells |
| KLayout Python module | In $PYTHON_EXE, for the layout script and its views |
| Magic and netgen | Extraction and LVS, run by signoff |
| Python 3 | numpy, scikit-rf, matplotlib and pytest from PyPI, in .venv |
| Yosys | Synthesis of the register, with its built-in read_slang |
| Verilator 5.046 and Icarus Verilog 13 | The real-number model of the chain, the register's testbench and reset test |
| OpenROAD flow scripts | The stock flow in $FLOW_HOME, platform ihp-sg13g2 |

## 5. Files

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: four bit cores, their wrappers, drv, ind_q15, the top netlist, the gain stage's core and wrapper, and the channel |
| rtl/ | The word register in SystemVerilog |
| flow/ | The register's OpenROAD flow script, settings and SDC, and its Yosys script for ngspice |
| layout/ | The layout script of the drawn cores and the driver, and its PNG views |
| benches/ | ngspice decks (sparams, bit22, bit45, bit90, bit180, settle, settle_0000_1111, step_accuracy, idle, p1db and bits, and for the stage and channel rx_sparams, rx_p1db, amp_sparams, amp_startup, amp_enable, amp_current, amp_noise and amp_slice) and the register's testbench and reset test |
| lasquad_measure/ | Measurement package that reduces Touchstone sets and transients to figures, the cascade, the sensitivity, resistance and body runs, the model bench, the winding estimate and the standard-cell netlist writer |
| model/ | Real-number SystemVerilog model of the chain and its sweep of words and edges |
| tests/ | pytest tests, their generated inputs in tests/cases and planted faults in tests/faults |
| signoff/ | The locked limits, the chain and channel configurations, the five slice configurations and the pending list |
| doc/ | Datasheet and its table generator, design review table, design failures and plots |

The plots below come from `make datasheet` (tt) and `make layout-plots`, and are committed with their generators, lasquad_measure/plots.py and layout/picture.py. The datasheet holds them with the model, budget, stage and channel plots.

![Relative phase of the 16 words](doc/plots/phase.png)
![Insertion and return loss of the 16 words](doc/plots/loss.png)
![Drawn 180 degree core](doc/plots/layout_bit180_core.png)
![Drawn 90 degree core](doc/plots/layout_bit90_core.png)
![Drawn 45 degree core](doc/plots/layout_bit45_core.png)
![Drawn 22.5 degree core](doc/plots/layout_bit22_core.png)
![Drawn driver slice](doc/plots/layout_drv.png)
