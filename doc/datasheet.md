<!-- ==========================================================================
     datasheet.md            Lasquad 4-bit phase shifter datasheet
     ========================================================================== -->
<!-- The text between each "generated" marker and its "end generated" marker
     is written by doc/make_datasheet.py (make datasheet) from the run that its
     first sentence names, and the plots by lasquad_measure/plots.py and
     layout/picture.py. Everything else is written by hand. -->

# Lasquad 4-bit phase shifter

## 1. Description

Lasquad is a 4-bit passive phase shifter for the 11.7 to 12.7 GHz receive channel of an imaging radar, in the IHP SG13G2 open PDK. Four switched bits of 22.5, 45, 90 and 180 degrees are cascaded between two 50 ohm ports. Each bit is a lumped network whose sg13_lv_nmos switches select a high-pass (reference) or a low-pass (shifted) state, and the off-state capacitance of every switch is counted as one of the network's capacitors rather than as a parasitic. A CMOS driver slice per bit (`drv`) sets each switch gate through its own 2.5 kohm rppd resistor. The inductors are lumped models with a Q of 15 at 12.2 GHz and the winding capacitance of a TopMetal2 spiral, and they are kept outside the drawn cells. Capacitors are cap_cmim and resistors rppd.

Bit k is high-pass when b_k is 0 and low-pass when it is 1, so word 0000 is the reference state and word n ideally lags it by n x 22.5 degrees. The word register `lasquad_ctrl` latches the requested word on the rising edge of `load`, so that every channel of an array changes state on one edge. Phase error is taken against the ideal step from word 0000 and amplitude error against the mean over the 16 words, both with no trim.

```
                    word[3:0]   load   rst_n
                        |        |       |
                   +-------------------------+
                   |      lasquad_ctrl       |--- vdd_logic
                   +-------------------------+
                      b0|      b3|      b2|      b1|
                     [drv]    [drv]    [drv]    [drv]   --- vdd
                     hp lp    hp lp    hp lp    hp lp
 rfin ---[ bit22 ]---[ bit180 ]---[ bit90 ]---[ bit45 ]--- rfout
```

The bits are listed below in signal order from rfin. The order gives the highest return loss in the cascade of the bits' own runs over every corner and crossing (`make orders`: 11.40 dB at ss_hot, against 11.08 dB for the next order, bit22, bit180, bit45, bit90).

| Bit | Pin | Network | View in the chain |
|---|---|---|---|
| `bit22` | b0 | Embedded high-pass/low-pass pi, series MIM reached through a high-pass switch, switched MIM shunts and a fixed return inductor at each port | `bit22_core` extracted from its layout with wire resistance |
| `bit180` | b3 | Five-element embedded pi, two ±45 degree sections sharing the middle shunt | `bit180_core` extracted from its layout with wire resistance |
| `bit90` | b2 | Bridged embedded pi with a fixed return inductor at each port | `bit90_core` extracted from its layout with wire resistance |
| `bit45` | b1 | Embedded high-pass/low-pass pi, as the 22.5 degree bit | `bit45_core` extracted from its layout with wire resistance |

`drv` is extracted from its layout with capacitance only in every view.

## 2. Pins

### 2.1 Macro lasquad

The analog macro `lasquad` (spice/lasquad.spice) has the following pins.

| Pin | Direction | Description |
|---|---|---|
| rfin | inout | RF port 1, 50 ohm, returned to vss at DC inside the macro |
| rfout | inout | RF port 2, as rfin |
| b3, b2, b1, b0 | input | Control word, CMOS levels on vdd (b0 is the 22.5 degree bit, b3 the 180 degree bit) |
| vdd | supply | Driver supply |
| vss | supply | Ground and substrate |

A neighbouring block that carries DC on its RF node must be AC-coupled to rfin or rfout.

### 2.2 Register lasquad_ctrl

The word register `lasquad_ctrl` has the following pins.

| Pin | Direction | Description |
|---|---|---|
| word[3:0] | input | Requested word |
| load | input | The rising edge copies word to b |
| rst_n | input | Asynchronous reset to word 0000, active low |
| b[3:0] | output | To the b pins of the macro |
| vdd_logic | supply | Logic supply, kept apart from vdd so that the register's leakage is not counted as driver current |

## 3. Operating conditions

The IP is specified over the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---:|---:|---:|---|
| vdd | 1.08 | 1.20 | 1.32 | V |
| vdd_logic | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| Frequency | 11.7 | 12.2 | 12.7 | GHz |
| Port impedance | | 50 | | ohm |

The MOS and passive corners of the PDK are independent, so the crossings of fast switches with slow MIMs, and the reverse, are judged beside the locked corners. The passive corners wcs and bcs move every MIM capacitance by +10 and -10 percent and every rppd resistance by about the same.

<!-- generated: corners -->
The corners below are those of `signoff/lasquad.toml`. The first four are the locked corners of the specification, the others the crossings of MOS against passive corners, and every row without a corner list of its own is judged at all of them.

| Corner           | Kind     | Process |    vdd | vdd_logic | Temperature | Passives |
|------------------|----------|---------|-------:|----------:|------------:|----------|
| tt               | locked   | tt      | 1.20 V |    1.20 V |        27 C | typ      |
| ss_cold          | locked   | ss      | 1.08 V |    1.08 V |       -40 C | wcs      |
| ss_hot           | locked   | ss      | 1.08 V |    1.08 V |       105 C | wcs      |
| ff_cold          | locked   | ff      | 1.32 V |    1.32 V |       -40 C | bcs      |
| ff_wcs_cold_low  | crossing | ff      | 1.08 V |    1.08 V |       -40 C | wcs      |
| ff_wcs_cold_high | crossing | ff      | 1.32 V |    1.32 V |       -40 C | wcs      |
| fs_wcs_cold_low  | crossing | fs      | 1.08 V |    1.08 V |       -40 C | wcs      |
| ff_wcs_hot_low   | crossing | ff      | 1.08 V |    1.08 V |       105 C | wcs      |
| ss_bcs_hot_low   | crossing | ss      | 1.08 V |    1.08 V |       105 C | bcs      |
| ss_bcs_cold_low  | crossing | ss      | 1.08 V |    1.08 V |       -40 C | bcs      |
| ss_bcs_typ       | crossing | ss      | 1.20 V |    1.20 V |        27 C | bcs      |
| ff_hot_low       | crossing | ff      | 1.08 V |    1.08 V |       105 C | bcs      |
<!-- end generated -->

## 4. Electrical characteristics

### 4.1 Sources

Every figure names the netlist that it comes from, as listed below.

| Source | Netlist |
|---|---|
| chain | The whole macro on transistors. The four bit cores are extracted from their layout with wire resistance and `drv` with capacitance only, and the lumped inductors with their lead and ground estimates stay in the wrappers. The sign-off tool labels these figures "schematic", because the wrappers and the top netlist are schematic |
| slice | One bit wrapper with its core and `drv` extracted from their layout, alone |
| extracted cores | Each drawn core alone, extracted with wire resistance: DC resistance of its switched arms, and each bit with its body network scaled |
| model | The real-number model, which cascades the bits' two-ports from block runs at the same corner, against the chain |
| RTL | `lasquad_ctrl` under Verilator with the model, and its reset test under Icarus |
| routed | `lasquad_ctrl` after the stock OpenROAD flow of the PDK |

### 4.2 Summary

<!-- generated: summary -->
The table below holds every row of the specification with the worst figure over its corners or samples. `signoff run signoff/lasquad.toml` ended in SIGNOFF PASS and `signoff run signoff/bit180_slice.toml` in SIGNOFF PASS. Run names the configuration, Source the netlist (section 4.1), and Status is the verdict of that run.

| Row                 | Description                                                                     |         Limit |        Worst | At                      | Source | Run          | Status           |
|---------------------|---------------------------------------------------------------------------------|--------------:|-------------:|-------------------------|--------|--------------|------------------|
| states_typical      | Worst state error at 12.2 GHz, 16 states, typical corner                        | max 11.25 deg |     1.18 deg | tt                      | chain  | lasquad      | met              |
| states              | Worst state error at 12.2 GHz, 16 states                                        | max 11.25 deg |     4.82 deg | ss_bcs_hot_low          | chain  | lasquad      | met              |
| phase_error         | RMS phase error, 16 states, 11.7 to 12.7 GHz                                    |    max 10 deg |     4.01 deg | ff_cold                 | chain  | lasquad      | met              |
| amplitude_error     | RMS amplitude error, 16 states, 11.7 to 12.7 GHz                                |      max 1 dB |      0.41 dB | ff_hot_low              | chain  | lasquad      | met              |
| insertion_loss      | Mean insertion loss over 16 states at 12.2 GHz                                  |     max 15 dB |      7.35 dB | ss_bcs_hot_low          | chain  | lasquad      | met              |
| return_loss         | Input and output return loss, 16 states, 11.7 to 12.7 GHz                       |     min 10 dB |     11.40 dB | ff_cold                 | chain  | lasquad      | met              |
| bit180_spread       | Sigma of the 180 degree bit's phase shift at 12.2 GHz, mismatch                 |   max 1.5 deg |    0.040 deg | tt, sigma of 30 samples | slice  | lasquad      | met              |
| settling            | Phase distance from final value 20 ns after a control-word edge                 |     max 5 deg |     1.54 deg | ss_hot                  | chain  | lasquad      | met              |
| driver_current      | Static driver supply current, worst state                                       |      max 1 uA |     0.033 uA | tt                      | chain  | lasquad      | met              |
| model_phase         | Model against transistors, phase of S21 at 12.2 GHz, worst state                |     max 2 deg | 0.000026 deg | ff_wcs_hot_low          | model  | lasquad      | met              |
| model_gain          | Model against transistors, magnitude of S21 at 12.2 GHz, worst state            |    max 0.3 dB |  0.000003 dB | ff_wcs_hot_low          | model  | lasquad      | met              |
| ctrl_bench          | Self-checking bench of the control register around the model                    |         max 0 |            0 | tt                      | RTL    | lasquad      | met              |
| ctrl_reset          | Unknown outputs after reset, Icarus                                             |         max 0 |            0 | tt                      | RTL    | lasquad      | met              |
| flow_violations     | Routing and DRC violations of the stock OpenROAD flow                           |         max 0 |            0 | tt                      | routed | lasquad      | met              |
| flow_slack_slow     | Worst setup or hold slack, slow corner, 5 percent derate                        |      min 0 ns |     0.369 ns | tt                      | routed | lasquad      | met              |
| flow_slack_fast     | Worst setup or hold slack, fast corner, 5 percent derate                        |      min 0 ns |     0.125 ns | tt                      | routed | lasquad      | met              |
| p1db_stretch        | Input 1 dB compression from transient, worst state                              |     min 8 dBm |     6.21 dBm | tt                      | chain  | lasquad      | missed (stretch) |
| phase_error_stretch | RMS phase error, 16 states, 11.7 to 12.7 GHz, typical corner                    |     max 6 deg |     1.50 deg | tt                      | chain  | lasquad      | met (stretch)    |
| states_mismatch     | Worst state error at 12.2 GHz, every one of 20 mismatch samples of the chain    | max 11.25 deg |     1.32 deg | tt sample 17            | chain  | lasquad      | met              |
| lag_1111_spread     | Sigma of word 1111's lag relative to word 0000 at 12.2 GHz, 20 mismatch samples |   max 1.5 deg |    0.065 deg | tt, sigma of 20 samples | chain  | lasquad      | met (stretch)    |
| bit180_spread       | Sigma of the extracted 180 degree bit's phase shift at 12.2 GHz, mismatch       |   max 1.5 deg |    0.040 deg | tt, sigma of 30 samples | slice  | bit180_slice | met              |
<!-- end generated -->

### 4.3 By corner

<!-- generated: by_corner -->
The table below holds every row that is judged at all corners, by corner, from `signoff run signoff/lasquad.toml`. Columns are named by row as in section 4.2.

| Corner           | states (deg) | phase_error (deg) | amplitude_error (dB) | insertion_loss (dB) | return_loss (dB) | settling (deg) | model_phase (deg) | model_gain (dB) |
|------------------|-------------:|------------------:|---------------------:|--------------------:|-----------------:|---------------:|------------------:|----------------:|
| tt               |         1.18 |              1.50 |                 0.28 |                6.48 |            13.39 |           1.44 |          0.000006 |        0.000001 |
| ss_cold          |         2.21 |              1.89 |                 0.28 |                6.77 |            14.13 |           1.46 |          0.000011 |        0.000001 |
| ss_hot           |         4.43 |              3.55 |                 0.33 |                7.31 |            13.51 |           1.54 |          0.000011 |        0.000001 |
| ff_cold          |         4.01 |              4.01 |                 0.30 |                6.20 |            11.40 |           1.38 |          0.000022 |        0.000003 |
| ff_wcs_cold_low  |         2.95 |              3.28 |                 0.27 |                6.52 |            13.89 |           1.41 |          0.000015 |        0.000001 |
| ff_wcs_cold_high |         3.45 |              3.83 |                 0.23 |                6.13 |            14.07 |           1.42 |          0.000022 |        0.000001 |
| fs_wcs_cold_low  |         2.24 |              2.81 |                 0.26 |                6.55 |            13.98 |           1.42 |          0.000007 |        0.000002 |
| ff_wcs_hot_low   |         2.58 |              2.06 |                 0.30 |                7.04 |            13.68 |           1.48 |          0.000026 |        0.000003 |
| ss_bcs_hot_low   |         4.82 |              2.94 |                 0.40 |                7.35 |            12.37 |           1.49 |          0.000007 |        0.000002 |
| ss_bcs_cold_low  |         2.47 |              1.99 |                 0.35 |                6.82 |            11.94 |           1.41 |          0.000012 |        0.000002 |
| ss_bcs_typ       |         2.80 |              2.14 |                 0.32 |                6.64 |            11.99 |           1.44 |          0.000007 |        0.000002 |
| ff_hot_low       |         2.11 |              1.82 |                 0.41 |                7.09 |            11.94 |           1.44 |          0.000016 |        0.000002 |
<!-- end generated -->

### 4.4 Words at tt

<!-- generated: words -->
The table below holds every word at tt across the band, reduced by the measurement package from the Touchstone files of the sparams bench of `signoff run signoff/lasquad.toml` (source chain).

| Word | Ideal lag (deg) | Lag at 12.2 GHz (deg) | Error at 12.2 GHz (deg) | Worst error in band (deg) | Loss at 12.2 GHz (dB) | Return loss, worst in band (dB) |
|------|----------------:|----------------------:|------------------------:|--------------------------:|----------------------:|--------------------------------:|
| 0000 |             0.0 |                  0.00 |                   +0.00 |                     +0.00 |                  6.61 |                           14.23 |
| 0001 |            22.5 |                 22.15 |                   +0.35 |                     +0.70 |                  6.60 |                           14.83 |
| 0010 |            45.0 |                 45.20 |                   -0.20 |                     -0.27 |                  6.58 |                           15.47 |
| 0011 |            67.5 |                 67.36 |                   +0.14 |                     +0.57 |                  6.56 |                           16.40 |
| 0100 |            90.0 |                 88.82 |                   +1.18 |                     +1.19 |                  6.44 |                           16.12 |
| 0101 |           112.5 |                111.72 |                   +0.78 |                     +1.11 |                  6.36 |                           16.05 |
| 0110 |           135.0 |                133.97 |                   +1.03 |                     +1.04 |                  6.41 |                           15.92 |
| 0111 |           157.5 |                156.85 |                   +0.65 |                     +0.96 |                  6.33 |                           16.13 |
| 1000 |           180.0 |                180.22 |                   -0.22 |                     -2.41 |                  6.61 |                           13.39 |
| 1001 |           202.5 |                202.39 |                   +0.11 |                     -1.83 |                  6.58 |                           13.99 |
| 1010 |           225.0 |                225.49 |                   -0.49 |                     -2.54 |                  6.57 |                           15.55 |
| 1011 |           247.5 |                247.67 |                   -0.17 |                     -1.95 |                  6.55 |                           16.33 |
| 1100 |           270.0 |                269.19 |                   +0.81 |                     -1.61 |                  6.42 |                           15.20 |
| 1101 |           292.5 |                292.11 |                   +0.39 |                     -1.40 |                  6.36 |                           15.50 |
| 1110 |           315.0 |                314.41 |                   +0.59 |                     -1.75 |                  6.40 |                           16.65 |
| 1111 |           337.5 |                337.31 |                   +0.19 |                     -1.54 |                  6.33 |                           17.65 |
<!-- end generated -->

The plots below show the 16 words at tt across the band. They are made by `make datasheet` from the same Touchstone files, and each title names its run.

![Relative phase of the 16 words](plots/phase.png)
![Insertion and return loss of the 16 words](plots/loss.png)

### 4.5 Model against the chain

The plot below compares S21 of the model with that of the chain for the 16 words at tt across the band, with the limits of the rows model_phase and model_gain at 12.2 GHz. It is made by `make datasheet` from model_vs_chain.txt of the model bench of `signoff run signoff/lasquad.toml`, and its title names the run.

![Model against the chain at tt](plots/model.png)

The model agrees with the chain to within rounding of the Touchstone files, about 1e-5 degree and 1e-5 dB at every corner. This is expected of a correct model, because the top netlist holds nothing but the four bit wrappers and their drivers, and every inter-bit wire estimate sits inside a wrapper, so the chain is exactly the T-matrix cascade of the block runs. The agreement is therefore a check that the top netlist adds nothing that the block runs do not see. A slip there, such as the planted swap of one driver's hp and lp nets (tests/faults/swapped_hp_lp.patch), moves the chain by a bit's whole shift and fails the model_phase row by 43.5 to 46.8 degrees over the twelve corners (faults of `signoff run signoff/lasquad.toml`). The model's own arithmetic is held by tests/test_model.py, in which a cascade of matched lines must give their summed phase, two mismatched sections must give the reflections of a closed-form answer, and a truncated or garbled block file must stop the model.

### 4.6 Open items

<!-- generated: open -->
The table below lists every item that stands in signoff/pending, with its reason.

| Item                       | Reason                                                                                                                                                                                                                                      |
|----------------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| `p1db_stretch`             | stretch row missed at +6.21 dBm against +8 dBm at tt (signoff run signoff/lasquad.toml), the switch junctions at 0 V clamp the RF nodes, and the biased RF path behind DC blocks that +8 dBm needs, with its own start-up row, is not built |
| `bits:budget:bit45_phase`  | -1.83 deg at ss_bcs_hot_low and +1.82 deg at ff_wcs_cold_high against its 1.5 deg share (model bench of signoff run signoff/lasquad.toml), the switch corner moves the shift by -1.4 to +1.1 deg                                            |
| `bits:budget:bit22_phase`  | -1.29 deg at ss_bcs_hot_low and +1.28 deg at ff_wcs_cold_high against its 1.0 deg share (model bench of signoff run signoff/lasquad.toml), the switch corner moves the shift by -0.7 to +0.5 deg                                            |
| `bits:budget:bit22_loss`   | 0.22 dB HP/LP difference at ss_hot against its 0.2 dB share (model bench of signoff run signoff/lasquad.toml), a smaller switch trades it for phase error                                                                                   |
| `bits:budget:bit180_phase` | +4.06 deg at ff_cold against its 4.0 deg share on the extracted core (model bench of signoff run signoff/lasquad.toml), the switch and MIM corners move its shift by -3.7 to +4.1 deg                                                       |
<!-- end generated -->

## 5. Error budget across the bits

Bit errors add per state. Each bit is given a share of the phase error, of the loss difference between its two states and of the mean loss, so that with every share of one sign word 1111 carries 9.0 degrees against the 11.25 degree state limit and the RMS phase error over the 15 shifted words is 5.3 degrees. The remaining 2.25 degrees are left for interaction between the bits and for extraction. Return loss is not split. Reflections that line up through the low-loss bits add up, so that 15 dB per bit would leave the chain near 8.1 dB, and each bit's return loss is therefore judged through the cascade at every corner.

<!-- generated: budget -->
The table below holds each bit's worst figure over the corners against its share of the error budget. The figures come from the block runs of the model bench of `signoff run signoff/lasquad.toml`, each bit alone with its driver at the corner, with `bit180_core` and `drv` extracted as in the chain. The return-loss share is set from the chain at each corner, so the chain's worst return loss stands beside it.

| Bit (deg) | Figure                | Share          |     Worst | At              |
|-----------|-----------------------|----------------|----------:|-----------------|
| 180       | Phase error           | 4 deg          | +4.06 deg | ff_cold         |
| 180       | HP/LP loss difference | 0.5 dB         |   0.48 dB | ss_hot          |
| 180       | Mean loss             | 4 dB           |   3.54 dB | ss_hot          |
| 180       | Return loss           | from the chain |  11.04 dB | ff_wcs_cold_low |
| 90        | Phase error           | 2.5 deg        | -2.45 deg | ss_bcs_hot_low  |
| 90        | HP/LP loss difference | 0.4 dB         |   0.40 dB | ss_bcs_hot_low  |
| 90        | Mean loss             | 3 dB           |   1.57 dB | ss_hot          |
| 90        | Return loss           | from the chain |  17.49 dB | ff_wcs_cold_low |
| 45        | Phase error           | 1.5 deg        | -1.83 deg | ss_bcs_hot_low  |
| 45        | HP/LP loss difference | 0.3 dB         |   0.23 dB | ss_hot          |
| 45        | Mean loss             | 2 dB           |   1.32 dB | ff_hot_low      |
| 45        | Return loss           | from the chain |  19.99 dB | ss_hot          |
| 22.5      | Phase error           | 1 deg          | -1.29 deg | ss_bcs_hot_low  |
| 22.5      | HP/LP loss difference | 0.2 dB         |   0.22 dB | ss_hot          |
| 22.5      | Mean loss             | 1.5 dB         |   1.13 dB | ss_hot          |
| 22.5      | Return loss           | from the chain |  19.92 dB | ss_hot          |
| chain     | Return loss           | min 10 dB      |  11.40 dB | ff_cold         |
<!-- end generated -->

<!-- generated: budget_corners -->
The table below holds each bit's signed worst phase-shift error across the band (deg) by corner from the model bench, with the chain worst state of the sparams bench (states) at the same corner.

| Corner           | bit22 | bit45 | bit90 | bit180 | states |
|------------------|------:|------:|------:|-------:|-------:|
| tt               | +0.57 | +0.54 | -0.95 |  +2.28 |   1.18 |
| ss_cold          | +0.62 | +0.41 | -1.07 |  -2.53 |   2.21 |
| ss_hot           | +0.14 | -0.77 | -1.95 |  -3.66 |   4.43 |
| ff_cold          | +0.86 | +1.36 | +2.44 |  +4.06 |   4.01 |
| ff_wcs_cold_low  | +1.14 | +1.70 | +0.86 |  +1.82 |   2.95 |
| ff_wcs_cold_high | +1.28 | +1.82 | +1.15 |  +2.45 |   3.45 |
| fs_wcs_cold_low  | +1.00 | +1.35 | +0.65 |  -1.92 |   2.24 |
| ff_wcs_hot_low   | +0.69 | +0.78 | -1.17 |  -2.79 |   2.58 |
| ss_bcs_hot_low   | -1.29 | -1.83 | -2.45 |  +1.90 |   4.82 |
| ss_bcs_cold_low  | -0.82 | -0.81 | -1.47 |  +2.87 |   2.47 |
| ss_bcs_typ       | -0.90 | -1.10 | -1.59 |  +2.88 |   2.80 |
| ff_hot_low       | -0.68 | -0.34 | -1.44 |  +2.73 |   2.11 |

The table below holds each bit's worst HP/LP loss difference across the band (dB) by corner from the model bench, with the chain RMS amplitude of the sparams bench (amplitude_error) at the same corner.

| Corner           | bit22 | bit45 | bit90 | bit180 | amplitude_error |
|------------------|------:|------:|------:|-------:|----------------:|
| tt               |  0.10 |  0.14 |  0.23 |   0.30 |            0.28 |
| ss_cold          |  0.15 |  0.13 |  0.31 |   0.37 |            0.28 |
| ss_hot           |  0.22 |  0.23 |  0.39 |   0.48 |            0.33 |
| ff_cold          | 0.097 |  0.23 |  0.32 |   0.28 |            0.30 |
| ff_wcs_cold_low  |  0.12 | 0.099 |  0.27 |   0.34 |            0.27 |
| ff_wcs_cold_high | 0.078 |  0.17 |  0.22 |   0.29 |            0.23 |
| fs_wcs_cold_low  |  0.12 | 0.097 |  0.28 |   0.32 |            0.26 |
| ff_wcs_hot_low   |  0.20 |  0.20 |  0.34 |   0.33 |            0.30 |
| ss_bcs_hot_low   |  0.19 |  0.22 |  0.40 |   0.38 |            0.40 |
| ss_bcs_cold_low  |  0.12 |  0.14 |  0.36 |   0.34 |            0.35 |
| ss_bcs_typ       | 0.095 |  0.17 |  0.37 |   0.31 |            0.32 |
| ff_hot_low       |  0.18 |  0.21 |  0.36 |   0.43 |            0.41 |

The table below holds each bit's mean loss of the two states (dB) by corner from the model bench, with the chain loss of the sparams bench (insertion_loss) at the same corner.

| Corner           | bit22 | bit45 | bit90 | bit180 | insertion_loss |
|------------------|------:|------:|------:|-------:|---------------:|
| tt               |  1.06 |  1.24 |  1.39 |   2.96 |           6.48 |
| ss_cold          |  1.11 |  1.27 |  1.47 |   3.17 |           6.77 |
| ss_hot           |  1.13 |  1.31 |  1.57 |   3.54 |           7.31 |
| ff_cold          |  1.02 |  1.24 |  1.33 |   2.68 |           6.20 |
| ff_wcs_cold_low  |  1.10 |  1.25 |  1.44 |   2.97 |           6.52 |
| ff_wcs_cold_high |  1.07 |  1.21 |  1.35 |   2.74 |           6.13 |
| fs_wcs_cold_low  |  1.10 |  1.25 |  1.44 |   3.01 |           6.55 |
| ff_wcs_hot_low   |  1.13 |  1.30 |  1.54 |   3.31 |           7.04 |
| ss_bcs_hot_low   |  1.08 |  1.32 |  1.54 |   3.52 |           7.35 |
| ss_bcs_cold_low  |  1.05 |  1.28 |  1.44 |   3.13 |           6.82 |
| ss_bcs_typ       |  1.04 |  1.26 |  1.40 |   3.04 |           6.64 |
| ff_hot_low       |  1.08 |  1.32 |  1.51 |   3.28 |           7.09 |

The table below holds each bit's worst return loss of either state and port across the band (dB) by corner from the model bench, with the chain return loss of the sparams bench (return_loss) at the same corner.

| Corner           | bit22 | bit45 | bit90 | bit180 | return_loss |
|------------------|------:|------:|------:|-------:|------------:|
| tt               | 20.70 | 24.26 | 20.33 |  11.60 |       13.39 |
| ss_cold          | 20.18 | 21.28 | 18.33 |  11.50 |       14.13 |
| ss_hot           | 19.92 | 19.99 | 18.57 |  11.42 |       13.51 |
| ff_cold          | 21.77 | 20.75 | 17.64 |  11.79 |       11.40 |
| ff_wcs_cold_low  | 20.18 | 22.57 | 17.49 |  11.04 |       13.89 |
| ff_wcs_cold_high | 20.18 | 22.57 | 17.61 |  11.13 |       14.07 |
| fs_wcs_cold_low  | 20.18 | 22.57 | 17.75 |  11.18 |       13.98 |
| ff_wcs_hot_low   | 20.17 | 21.90 | 17.86 |  11.16 |       13.68 |
| ss_bcs_hot_low   | 21.67 | 25.64 | 18.57 |  11.05 |       12.37 |
| ss_bcs_cold_low  | 21.73 | 23.19 | 19.35 |  11.31 |       11.94 |
| ss_bcs_typ       | 21.71 | 23.87 | 19.63 |  11.21 |       11.99 |
| ff_hot_low       | 21.72 | 22.52 | 19.00 |  11.47 |       11.94 |
<!-- end generated -->

The plot below shows the worst figure of each bit over the corners against its share. It is made by `make datasheet` from the model bench of `signoff run signoff/lasquad.toml`, and its title names the run.

![Error budget per bit](plots/budget.png)

A share that a bit misses stands in signoff/pending (section 4.6). The chain rows hold with those errors, because the bits' errors at each corner do not all take one sign. The four bits were re-centred together on the chain's return loss, which is the thinnest row, and the bits' phase shares gave way to it (Design failures, section 9.4). Two rules of the architecture are not kept by the 180 degree bit. Its shunt arms take 6 to 10 percent of their C' from MIM against 59 percent in its series arms, because the junctions of the shunt switches, their strip coupling and the inductor windings fill most of those C', and its series arms resonate at 16.1 GHz at wcs, below the 16.4 GHz rule. The MIM corner therefore moves its shift by about 5 degrees each way.

## 6. Mismatch

Mismatch uses the mismatch sections of the PDK with fixed seeds at tt. Every switch is one device with several fingers and every paired capacitor a separate instance, because copies made with m share one mismatch draw.

<!-- generated: mismatch -->
The table below holds every mismatch row, each from fixed seeds at tt. A row without a statistic must hold in every sample, so its worst and least samples are given.

| Row             | Run          | Source | Samples | Statistic    |                  Figure |                   Least |         Limit |
|-----------------|--------------|--------|--------:|--------------|------------------------:|------------------------:|--------------:|
| bit180_spread   | lasquad      | slice  |      30 | sigma        |               0.040 deg |                         |   max 1.5 deg |
| states_mismatch | lasquad      | chain  |      20 | every sample | 1.32 deg (tt sample 17) | 1.01 deg (tt sample 11) | max 11.25 deg |
| lag_1111_spread | lasquad      | chain  |      20 | sigma        |               0.065 deg |                         |   max 1.5 deg |
| bit180_spread   | bit180_slice | slice  |      30 | sigma        |               0.040 deg |                         |   max 1.5 deg |
<!-- end generated -->

## 7. Switching

A word edge reaches each switch gate through `drv` and the 2.5 kohm rppd, whose time constant with the gate capacitance is held to 4 ns per switch at ss_hot, so that 20 ns is five time constants. Two settle benches run the whole circuit in a 12.2 GHz transient, with the register's synthesised netlist in the PDK's standard-cell SPICE in front of the macro. In each, vdd_logic ramps from 0 V in 1 ns with rst_n held low through 50 ohm, rst_n is released at 2 ns, and words are loaded by strobes 22 ns apart from word and load sources of 50 ohm with 100 ps edges. `settle` loads 0111 and then 1000 (48 ns), and `settle_0000_1111` loads 1111 out of reset (26 ns). The register's b outputs drive the macro's b pins, and a bench fails if any b pin sits between 10 and 90 percent of vdd_logic after reset, before each load or 20 ns after it. The phase is measured in windows of 10 cycles and the largest distance from the phase of the target word's `.sp` 20 ns after each load is printed. The transients run trapezoidal integration at a 2 ps step. The `step_accuracy` bench holds word 1000 through 12 ns and reads its phase 1.08 degrees from its own `.sp` with that setting, against 0.29 degree for trapezoidal at 1 ps, 1.07 degrees for gear at 1 ps and 2.5 degrees or more at 4 ps, so nearly all of the settle figure is that integrator offset, which each bench prints before every edge. At 1 ps a 48 ns record took about 30 minutes a corner with the four cores extracted with wire resistance, at the limit of a bench's run time, so the step was doubled. The edges ending in 1000 and 1111 were the worst at tt, ss_hot, ss_cold and ss_bcs_hot_low among every edge kind of the earlier 136 ns record (Design failures, section 8.2). The settling figure of every corner is in section 4.3.

<!-- generated: switching -->
The table below holds, by corner, the phase error that the model prints for its timed state change (transition_error_deg) and the gate time constant that it takes for each bit from the block transient, from the model bench of `signoff run signoff/lasquad.toml` (source model).

| Corner           | Transition error (deg) | bit22 tau (ns) | bit45 tau (ns) | bit90 tau (ns) | bit180 tau (ns) |
|------------------|-----------------------:|---------------:|---------------:|---------------:|----------------:|
| tt               |               0.000000 |          0.355 |          0.707 |          0.811 |           1.151 |
| ss_cold          |               0.000030 |          0.453 |          0.849 |          0.881 |           1.814 |
| ss_hot           |               0.000040 |          0.464 |          0.884 |          0.912 |           1.788 |
| ff_cold          |               0.000000 |          0.303 |          0.627 |          0.755 |           1.008 |
| ff_wcs_cold_low  |               0.000000 |          0.382 |          0.772 |          0.897 |           1.244 |
| ff_wcs_cold_high |               0.000000 |          0.335 |          0.709 |          0.877 |           1.147 |
| fs_wcs_cold_low  |               0.000001 |          0.403 |          0.789 |          0.905 |           1.407 |
| ff_wcs_hot_low   |               0.000001 |          0.392 |          0.802 |          0.915 |           1.305 |
| ss_bcs_hot_low   |               0.000003 |          0.446 |          0.839 |          0.819 |           1.838 |
| ss_bcs_cold_low  |               0.000031 |          0.437 |          0.807 |          0.791 |           1.862 |
| ss_bcs_typ       |               0.000001 |          0.373 |          0.711 |          0.754 |           1.396 |
| ff_hot_low       |               0.000000 |          0.365 |          0.732 |          0.801 |           1.183 |
<!-- end generated -->

## 8. Linearity

Compression is taken from a 12.2 GHz transient power sweep from -10 to +20 dBm in 2 dB steps, in words 0000 and 1111, through 50 ohm. The drain and source junctions of the switches sit at 0 V and clamp the RF nodes, so the stretch row of +8 dBm is missed in word 1111. Reaching it needs the RF nodes biased above 0 V behind DC blocks, which is left until every binding row is met.

<!-- generated: linearity -->
The table below holds the input 1 dB compression point of each word swept, from the 12.2 GHz transient power sweep of the p1db bench at tt in `signoff run signoff/lasquad.toml` (source chain).

| Word | Input P1dB (dBm) |
|------|-----------------:|
| 0000 |            +8.37 |
| 1111 |            +6.21 |

The table below holds the drain-source swing of every switch that is off in word 1111, over the last nanosecond of the same bench at +4 dBm input.

| Switch               | Vds least (V) | Vds greatest (V) |
|----------------------|--------------:|-----------------:|
| `xbit90.xcore.xmp1`  |        -0.820 |           +0.819 |
| `xbit90.xcore.xmp2`  |        -0.813 |           +0.807 |
| `xbit22.xcore.xm1`   |        -0.564 |           +0.572 |
| `xbit22.xcore.xm2`   |        -0.423 |           +0.411 |
| `xbit180.xcore.xme1` |        -0.563 |           +0.621 |
| `xbit180.xcore.xme2` |        -0.485 |           +0.510 |
| `xbit180.xcore.xmm1` |        -0.499 |           +0.553 |
| `xbit180.xcore.xmm2` |        -0.499 |           +0.553 |
| `xbit45.xcore.xm1`   |        -0.319 |           +0.301 |
| `xbit45.xcore.xm2`   |        -0.337 |           +0.322 |
<!-- end generated -->

## 9. Control register

`lasquad_ctrl` holds one register, listed below.

| Register | Width | Reset | Loaded |
|---|---:|---|---|
| b | 4 | 0000 while rst_n is low | From word on the rising edge of load |

The ctrl bench is a self-checking Verilator bench around the register and the model. It drives every word, the settle bench's sequence and 256 seeded random words through load strobes 40 ns apart, with word changing while b must hold, and an asynchronous reset between strobes. It checks b after every edge, the settled state error of every word in the model against the 11.25 degree state limit, and the model's phase 20 ns after every load against the 5 degree settling limit. The model takes its two-ports from block runs at tt made by the same bench. The reset test runs in Icarus, holds rst_n low from time zero with load edges and changing words, and counts every b bit that is unknown, floating or not 0 after reset. The flow bench takes the register through the stock OpenROAD flow of the PDK by one script and times it at the slow and fast corners with a 5 percent derate.

<!-- generated: register -->
The table below holds the rows of the control register from the ctrl and flow benches of `signoff run signoff/lasquad.toml`. Neither bench has a process corner, so each row is given once.

| Row             | Description                                                  |    Limit |    Value | At  | Source | Run     | Status |
|-----------------|--------------------------------------------------------------|---------:|---------:|-----|--------|---------|--------|
| ctrl_bench      | Self-checking bench of the control register around the model |    max 0 |        0 | tt  | RTL    | lasquad | met    |
| ctrl_reset      | Unknown outputs after reset, Icarus                          |    max 0 |        0 | tt  | RTL    | lasquad | met    |
| flow_violations | Routing and DRC violations of the stock OpenROAD flow        |    max 0 |        0 | tt  | routed | lasquad | met    |
| flow_slack_slow | Worst setup or hold slack, slow corner, 5 percent derate     | min 0 ns | 0.369 ns | tt  | routed | lasquad | met    |
| flow_slack_fast | Worst setup or hold slack, fast corner, 5 percent derate     | min 0 ns | 0.125 ns | tt  | routed | lasquad | met    |
<!-- end generated -->

## 10. Layout of the drawn cores

### 10.1 Cells

The four bit cores and `drv` are drawn by layout/slice.py from the PCells of the PDK, and every device size is read from their schematic netlists, so a re-centring of the schematic is drawn again by rerunning the script. The switch, strap, MIM, gate feed, tap and body ring drawing is shared. `bit180_core` places each pair of devices (names ending in 1 and 2) at one x, the first above the signal axis and the second mirrored below it. `bit90_core` lays its series switch on the signal axis and mirrors its two shunt arms about the series switch's centre line. `bit22_core` and `bit45_core` are drawn by one function from one placement table, with the series arm on the centre line and the two port-shunt arms as a mirrored pair. Every RF net runs on 5 um straps of Metal3 to Metal5 or TopMetal1, and every level change is a via array. The inductor terminals are pins, and the lumped inductors stay in the wrappers. The inner nodes of the small bits (`balance`, `shunt1`, `shunt2`) are pins as well, so that the DC resistance run reaches every switch.

<!-- generated: slice -->
<!-- end generated -->

The views below are made by `make layout-plots` from the layout of `make layout`.

![Drawn 180 degree core](plots/layout_bit180_core.png)
![Drawn 90 degree core](plots/layout_bit90_core.png)
![Drawn 45 degree core](plots/layout_bit45_core.png)
![Drawn 22.5 degree core](plots/layout_bit22_core.png)
![Drawn driver slice](plots/layout_drv.png)

### 10.2 Wiring of the switched arms

The wiring of a drawn core lies in series with each on switch, and it may add at most a quarter of that switch's own Ron, so that extraction adds little to the loss of the bit.

<!-- generated: wiring -->
<!-- end generated -->

### 10.3 Switch bodies

Each switch sits inside its own ptap ring, 0.3 um from its active and joined gates, whose contacts and Metal1 are broken only where the gate strap leaves. Each ring joins the core's vss pin through wide via-arrayed metal, so that the body of every finger reaches vss through a few ohm that the drawing sets, and every bit is centred on that. The body bench runs each drawn bit with that network as extracted, shorted and at ten times.

<!-- generated: body -->
<!-- end generated -->

### 10.4 Shift from schematic to extraction

Extraction moves every bit, because the Metal2-doubled finger strips add 0.29 to 0.30 fF per um of switch width between drain and source, the wiring adds 12 to 16 percent to every Ron, and the body ties put the junctions on vss. At the sizes of the schematic centring, the extracted 22.5 and 45 degree bits moved from -0.02 to -3.23 degrees and from -0.18 to -7.16 degrees at tt, and the redrawn 180 and 90 degree bits read +2.74 to +7.72 degrees and -9.54 to -6.42 degrees over the twelve corners (`make bits`). Every bit was re-centred on its extracted netlist, and then all four together on the chain's return loss, which the cascade of the separately centred bits held at only 8.10 dB at ff_cold. Design failures, sections 9.1 to 9.4, records each attempt.

### 10.5 Wiring sensitivity

Adding 2 fF to any one core node, or half again the wrapper's ground estimate, must move a bit's shift by no more than 1 degree, so that the wiring of the schematic bits cannot shift them further than their estimates allow.

<!-- generated: sensitivity -->
<!-- end generated -->
