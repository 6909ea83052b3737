# Lasquad

Lasquad is a 4-bit passive phase shifter IP for the 11.7 to 12.7 GHz receive channel of an imaging radar, in the IHP SG13G2 open PDK. Four embedded-switch high-pass/low-pass bits (22.5, 45, 90 and 180 degrees) are cascaded between two 50 ohm ports. In every bit the off-state capacitance of the sg13_lv nMOS switches is a filter element, not a parasitic. A CMOS driver slice per bit sets each switch gate through its own 2.5 kohm rppd resistor, and the 4-bit control word is a pin. Inductors are lumped models with a Q of 15 at 12.2 GHz, kept outside the cores that will be drawn.

## 1. Block diagram

The 180 degree bit sits in the middle, between bits that are well matched in both states. Bit k is high-pass when b_k is 0 and low-pass when it is 1, so word 0000 is the reference state and word n lags it by n x 22.5 degrees.

```
            b1          b3          b2          b0
            |           |           |           |
         [drv]       [drv]       [drv]       [drv]
          hp lp       hp lp       hp lp       hp lp
rfin --[ bit45 ]---[ bit180 ]---[ bit90 ]---[ bit22 ]-- rfout
```

The macro `lasquad` (spice/lasquad.spice) has the following ports.

| Port | Direction | Description |
|---|---|---|
| rfin, rfout | inout | RF ports, 50 ohm, returned to vss at DC inside the macro |
| b3, b2, b1, b0 | input | Control word, CMOS levels on vdd (b0 = 22.5, b3 = 180 degrees) |
| vdd | supply | Driver supply, 1.08 to 1.32 V |
| vss | supply | Ground and substrate |

## 2. Results

The table below holds the worst figure over the four corners (tt, ss_cold, ss_hot, ff_cold) from one run of `signoff run signoff/lasquad.toml` on the schematic chain of this revision, with every block on transistors. The 180 degree bit is not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Worst state error at 12.2 GHz, tt | 11.25 deg max | 1.87 deg | tt |
| Worst state error at 12.2 GHz | 11.25 deg max | 8.67 deg | ss_cold |
| RMS phase error, 11.7 to 12.7 GHz | 10 deg max | 6.57 deg | ff_cold |
| RMS amplitude error, 11.7 to 12.7 GHz | 1.0 dB max | 0.51 dB | ss_hot |
| Mean insertion loss at 12.2 GHz | 15 dB max | 5.84 dB | ss_hot |
| Input and output return loss | 10 dB min | 11.58 dB | ss_cold |
| Sigma of the 180 degree bit's shift, 30 mismatch samples | 1.5 deg max | 0.086 deg | tt |
| Phase distance from final value 20 ns after a word edge | 5 deg max | 1.37 deg | ss_hot |
| Static driver supply current, worst word | 1 uA max | 0.044 uA | tt |
| Input P1dB, stretch | +8 dBm min | +4.26 dBm (missed) | tt |
| RMS phase error at tt, stretch | 6 deg max | 2.13 deg | tt |

The settling figure includes the offset of the 1 ps gear transient against the `.sp` of the same word, about 1.2 degrees at tt, which the bench prints before every edge. The model, the control register and its flow are not built yet, so their rows stand in signoff/pending with every other open item.

The plots below come from `make plots` (schematic, tt) and are committed with their generator, lasquad_measure/plots.py.

![Relative phase of the 16 words](doc/plots/phase.png)
![Insertion and return loss of the 16 words](doc/plots/loss.png)

## 3. Use

Two commands cover the work. `make` sets up the Python environment and runs the main job, the 16-word S-parameter sweep at tt, printing the results table. `make check` runs the measurement tests and `signoff run` on every configuration in signoff/, and fails when a run ends in SIGNOFF FAIL or SIGNOFF ERROR. `make bits CORNER=ss_hot` runs each bit alone with its driver and prints its phase-shift error, loss and both states' return loss across the band.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| signoff | The sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 | Simulation, with the PDK's OSDI models |
| IHP SG13G2 PDK | Under $PDK_ROOT/ihp-sg13g2 |
| Python 3 | numpy, scikit-rf, matplotlib and pytest from PyPI, in .venv |

## 4. Files

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: four bit cores, their wrappers, drv, ind_q15 and the top netlist |
| benches/ | ngspice decks: sparams, bit180, settle, idle, p1db and bits |
| lasquad_measure/ | Measurement package that reduces Touchstone sets and transients to figures |
| tests/ | pytest tests, their generated inputs in tests/cases and planted faults in tests/faults |
| signoff/ | The locked limits, the configuration and the pending list |
| doc/ | Design review table, design failures and plots |
