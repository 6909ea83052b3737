# Lasquad

Lasquad is a 4-bit passive phase shifter IP for the 11.7 to 12.7 GHz receive channel of an imaging radar, in the IHP SG13G2 open PDK. Four embedded-switch high-pass/low-pass bits (22.5, 45, 90 and 180 degrees) are cascaded between two 50 ohm ports. In every bit the off-state capacitance of the sg13_lv nMOS switches is a filter element, not a parasitic. A CMOS driver slice per bit sets each switch gate through its own 2.5 kohm rppd resistor, and the 4-bit control word is a pin. Inductors are lumped models with a Q of 15 at 12.2 GHz, kept outside the drawn cores.

## 1. Block diagram

Bit k is high-pass when b_k is 0 and low-pass when it is 1, so word 0000 is the reference state and word n lags it by n x 22.5 degrees. The bit order is the one that gives the highest return loss in the T-matrix cascade of the bits' own runs over every corner and crossing (11.40 dB against 9.45 dB for the earlier order bit45, bit180, bit90, bit22, from the runs of `make bits`).

```
            b2          b0          b3          b1
            |           |           |           |
         [drv]       [drv]       [drv]       [drv]
          hp lp       hp lp       hp lp       hp lp
rfin --[ bit90 ]---[ bit22 ]---[ bit180 ]---[ bit45 ]-- rfout
```

The macro `lasquad` (spice/lasquad.spice) has the following ports.

| Port | Direction | Description |
|---|---|---|
| rfin, rfout | inout | RF ports, 50 ohm, returned to vss at DC inside the macro |
| b3, b2, b1, b0 | input | Control word, CMOS levels on vdd (b0 = 22.5, b3 = 180 degrees) |
| vdd | supply | Driver supply, 1.08 to 1.32 V |
| vss | supply | Ground and substrate |

Each inductor is a lumped pi model with a Q of 15 at 12.2 GHz and the winding capacitance of an octagonal TopMetal2 spiral at each terminal (spice/ind_q15.spice, `python -m lasquad_measure.spiral` for the geometry). The 180 degree core (`bit180_core`) and the driver slice (`drv`) are drawn by layout/slice.py from the kit's PCells, with every size read from their netlists, and the chain is simulated with both extracted.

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

The chain is judged at the four locked corners and at eight crossings of MOS against MIM corners, which are corners of signoff/lasquad.toml, so every row holds at all twelve.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ff_wcs_cold_low | ff | 1.08 V | -40 C | wcs |
| ff_wcs_cold_high | ff | 1.32 V | -40 C | wcs |
| fs_wcs_cold_low | fs | 1.08 V | -40 C | wcs |
| ff_wcs_hot_low | ff | 1.08 V | 105 C | wcs |
| ss_bcs_hot_low | ss | 1.08 V | 105 C | bcs |
| ss_bcs_cold_low | ss | 1.08 V | -40 C | bcs |
| ss_bcs_typ | ss | 1.20 V | 27 C | bcs |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |

The first cut failed the state and return-loss rows at ff_wcs_cold_low and the return-loss row at ff_wcs_cold_high, and came within 1 degree or 1 dB of a limit at the others. All eight are kept.

The table below holds the worst figure over the twelve corners from one run of `signoff run signoff/lasquad.toml`, with `bit180_core` and `drv` extracted from their layout and the other bits on their schematic. The sign-off tool labels these figures "on the schematic", because part of the chain stays schematic; its notes list the extracted cells. The 180 degree slice alone is judged by `signoff run signoff/bit180_slice.toml` (DRC, LVS and extraction of both cells, and the extracted bit's mismatch), which ends in SIGNOFF PASS. Every figure by corner is in doc/results.rst.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Worst state error at 12.2 GHz, tt | 11.25 deg max | 1.18 deg | tt |
| Worst state error at 12.2 GHz | 11.25 deg max | 4.82 deg | ss_bcs_hot_low |
| Worst state error, 20 mismatch samples of the chain | 11.25 deg max | 1.32 deg | tt |
| RMS phase error, 11.7 to 12.7 GHz | 10 deg max | 4.01 deg | ff_cold |
| RMS amplitude error, 11.7 to 12.7 GHz | 1.0 dB max | 0.41 dB | ff_hot_low |
| Mean insertion loss at 12.2 GHz | 15 dB max | 7.35 dB | ss_bcs_hot_low |
| Input and output return loss | 10 dB min | 11.40 dB | ff_cold |
| Sigma of the extracted 180 degree bit's shift, 30 mismatch samples | 1.5 deg max | 0.040 deg | tt |
| Phase distance from final value 20 ns after a word edge | 5 deg max | 1.55 deg | ss_hot |
| Static driver supply current, worst word | 1 uA max | 0.033 uA | tt |
| Sigma of word 1111's lag from word 0000, 20 samples, stretch | 1.5 deg max | 0.065 deg | tt |
| Input P1dB, stretch | +8 dBm min | +6.21 dBm (missed) | tt |
| RMS phase error at tt, stretch | 6 deg max | 1.50 deg | tt |

The settling figure includes the offset of the 1 ps gear transient against the `.sp` of the same word, about 1.4 degrees, which the bench prints before every edge. The row above comes from that run, before the register was placed in the bench. The bench now ramps vdd_logic with rst_n held low, loads each word through the register's netlist and fails if a b pin sits between 10 and 90 percent of vdd_logic after reset. It has been run alone (`signoff sim signoff/lasquad.toml settle --corner NAME`) at the four corners below and not yet at the other eight.

| Corner | Phase distance 20 ns after a load, worst edge | CPU time |
|---|---|---|
| tt | 1.44 deg | 10.3 min |
| ss_cold | 1.46 deg | 11.0 min |
| ff_cold | 1.38 deg | 10.4 min |
| ss_bcs_hot_low | 1.49 deg | 10.2 min |

The register's own rows were run with `signoff sim signoff/lasquad.toml ctrl` and `flow`. The flow takes the register through the kit's stock OpenROAD flow with load as a 20 ns clock (flow/lasquad_ctrl.sdc) and times the routed design at the slow and fast Liberty corners with a 5 percent derate, in about 50 s.

| Row | Limit | Figure |
|---|---|---|
| Failures of the Verilator testbench | 0 max | 0 |
| Unknown or wrong b bits after reset, Icarus | 0 max | 0 |
| Routing DRC and antenna violations after detailed route | 0 max | 0 |
| Worst setup or hold slack, slow corner | 0 ns min | +0.369 ns |
| Worst setup or hold slack, fast corner | 0 ns min | +0.125 ns |

The model is not built yet, so its rows stand in signoff/pending with every other open item.

The design aims at 2 degrees of margin on the state and RMS phase rows and 1.5 dB on return loss at the worst corner. The phase rows keep 6.4 and 6.0 degrees. Return loss keeps 1.40 dB at ff_cold, 0.10 dB short of the aim, because the drawn 180 degree bit alone has 11.0 to 11.8 dB of return loss against 14.2 dB on its schematic (doc/design_failures.rst, section 4).

## 3. Bits and their shares

Each bit is held to a share of the error budget at every corner and crossing across the band (`make bits`). The shares still missed are listed below and stand in signoff/pending. The chain rows of section 2 hold with them, because the bits' errors at 12.2 GHz and their signs at each corner do not add up to the worst case of the budget.

| Bit | Share missed | Worst | Corner |
|---|---|---|---|
| 180 | phase-shift error 4.0 deg | 4.06 deg | ff_cold |
| 45 | phase-shift error 1.5 deg | 1.82 deg | ff_wcs_cold_high |
| 22.5 | phase-shift error 1.0 deg | 1.28 deg | ff_wcs_cold_high |
| 22.5 | HP/LP loss difference 0.2 dB | 0.22 dB | ss_hot |

Two rules of the plan are not kept by the 180 degree bit. Its shunt arms take 22 to 26 percent of their C' from MIM against 74 percent in its series arms, because the shunt switches' junctions and the inductor windings fill most of those C', and its series arm resonates at 16.4 GHz at wcs, on the limit. With alike MIM fractions and every arm above 16.4 GHz the best design found was 7.7 degrees off its share over the corners. Adding 2 fF to any core node moves a bit's shift by at most 0.67 degree, and half again every ground estimate by at most 0.72 degree (`make sensitivity`).

## 4. Use

Two commands cover the work. `make` sets up the Python environment and runs the main job, the 16-word S-parameter sweep at tt, printing the results table. `make check` draws the slice, writes the register's netlist, runs the measurement tests and `signoff run` on every configuration in signoff/, and fails unless every run ends in SIGNOFF PASS or SIGNOFF OPEN. Only a run whose last line is SIGNOFF PASS is signed off.

The other targets are tools of the design work.

| Target | Does |
|---|---|
| `make bits` | Each bit alone with its driver at every corner and crossing (or `CORNER=name`), with its phase-shift error, return loss, loss difference and the chain cascade of the bit runs |
| `make sensitivity` | The change of each bit's shift for 2 fF on one core node at a time and for half again its ground estimates |
| `make layout` | build/layout/bit180_core.gds and drv.gds from their netlists |
| `make layout-plots` | The PNG views of the drawn cells in doc/plots |
| `make plots` | The phase and loss plots in doc/plots from the tt sweep |
| `make ctrl-netlist` | build/ctrl/lasquad_ctrl.spice, the register synthesised by Yosys on the kit's standard cells |

doc/results.rst is written by `python doc/make_tables.py` from the runs of `signoff run signoff/lasquad.toml`, `make bits` and `make sensitivity`.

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
| Verilator 5.046 and Icarus Verilog 13 | The register's testbench and reset test |
| OpenROAD flow scripts | The stock flow in $FLOW_HOME, platform ihp-sg13g2 |

## 5. Files

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: four bit cores, their wrappers, drv, ind_q15 and the top netlist |
| rtl/ | The word register in SystemVerilog |
| flow/ | The register's OpenROAD flow script, settings and SDC, and its Yosys script for ngspice |
| layout/ | The slice layout script and its PNG views |
| benches/ | ngspice decks (sparams, bit180, settle, idle, p1db and bits) and the register's testbench and reset test |
| lasquad_measure/ | Measurement package that reduces Touchstone sets and transients to figures, the cascade, the sensitivity run, the winding estimate and the standard-cell netlist writer |
| tests/ | pytest tests, their generated inputs in tests/cases and planted faults in tests/faults |
| signoff/ | The locked limits, the two configurations and the pending list |
| doc/ | Design review table, design failures, results by corner and plots |

The plots below come from `make plots` (tt) and `make layout-plots`, and are committed with their generators, lasquad_measure/plots.py and layout/picture.py.

![Relative phase of the 16 words](doc/plots/phase.png)
![Insertion and return loss of the 16 words](doc/plots/loss.png)
![Drawn 180 degree core](doc/plots/layout_bit180_core.png)
![Drawn driver slice](doc/plots/layout_drv.png)
