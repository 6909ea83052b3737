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

In the receive channel `lasquad_rx` the shifter is followed by the gain stage `lasquad_amp`, which recovers its loss (section 11).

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
| model | The real-number model, which cascades the bits' two-ports from block runs at the same corner, against the chain. In `lasquad_rx` the stage's two-port follows the bits, and the model is held against the channel |
| channel | `lasquad_rx` on transistors, the chain followed by the gain stage. The four bit cores and `lasquad_amp_core` are extracted from their layout with wire resistance and `drv` with capacitance only |
| stage | `lasquad_amp` alone between 50 ohm ports, with `lasquad_amp_core` extracted from its layout with wire resistance and its inductors and ground-return estimate in the wrapper |
| drawn stage | `lasquad_amp` with `lasquad_amp_core` extracted by its own slice configuration, which also runs DRC and LVS of the core |
| RTL | `lasquad_ctrl` under Verilator with the model, and its reset test under Icarus |
| routed | `lasquad_ctrl` after the stock OpenROAD flow of the PDK |

### 4.2 Summary

<!-- generated: summary -->
The table below holds every row of the specification with the worst figure over its corners or samples, and a two-sided row the figure nearest a limit with its sign. `signoff run signoff/lasquad.toml` ended in SIGNOFF PASS, `signoff run signoff/lasquad_rx.toml` in SIGNOFF PASS, `signoff run signoff/amp_slice.toml` in SIGNOFF PASS, `signoff run signoff/bit180_slice.toml` in SIGNOFF PASS, `signoff run signoff/bit22_slice.toml` in SIGNOFF PASS, `signoff run signoff/bit45_slice.toml` in SIGNOFF PASS and `signoff run signoff/bit90_slice.toml` in SIGNOFF PASS. Run names the configuration, Source the netlist (section 4.1), and Status is the verdict of that run.

| Row                      | Description                                                                                                                 |           Limit |        Worst | At                      | Source          | Run          | Status           |
|--------------------------|-----------------------------------------------------------------------------------------------------------------------------|----------------:|-------------:|-------------------------|-----------------|--------------|------------------|
| states_typical           | Worst state error at 12.2 GHz, 16 states, typical corner                                                                    |   max 11.25 deg |     1.87 deg | tt                      | chain           | lasquad      | met              |
| states                   | Worst state error at 12.2 GHz, 16 states                                                                                    |   max 11.25 deg |     5.68 deg | ff_cold                 | chain           | lasquad      | met              |
| phase_error              | RMS phase error, 16 states, 11.7 to 12.7 GHz                                                                                |      max 10 deg |     5.15 deg | ff_cold                 | chain           | lasquad      | met              |
| amplitude_error          | RMS amplitude error, 16 states, 11.7 to 12.7 GHz                                                                            |        max 1 dB |      0.47 dB | ss_hot                  | chain           | lasquad      | met              |
| insertion_loss           | Mean insertion loss over 16 states at 12.2 GHz                                                                              |       max 15 dB |      9.25 dB | ss_hot                  | chain           | lasquad      | met              |
| return_loss              | Input and output return loss, 16 states, 11.7 to 12.7 GHz                                                                   |       min 10 dB |     11.40 dB | ss_hot                  | chain           | lasquad      | met              |
| bit180_spread            | Sigma of the 180 degree bit's phase shift at 12.2 GHz, mismatch                                                             |     max 1.5 deg |    0.028 deg | tt, sigma of 30 samples | slice           | lasquad      | met              |
| settling                 | Phase distance from final value 20 ns after a control-word edge                                                             |       max 5 deg |     1.46 deg | ss_bcs_hot_low          | chain           | lasquad      | met              |
| driver_current           | Static driver supply current, worst state                                                                                   |        max 1 uA |     0.040 uA | tt                      | chain           | lasquad      | met              |
| model_phase              | Model against transistors, phase of S21 at 12.2 GHz, worst state                                                            |       max 2 deg | 0.000032 deg | ff_cold                 | model           | lasquad      | met              |
| model_gain               | Model against transistors, magnitude of S21 at 12.2 GHz, worst state                                                        |      max 0.3 dB |  0.000002 dB | ff_hot_low              | model           | lasquad      | met              |
| ctrl_bench               | Self-checking bench of the control register around the model                                                                |           max 0 |            0 | tt                      | RTL             | lasquad      | met              |
| ctrl_reset               | Unknown outputs after reset, Icarus                                                                                         |           max 0 |            0 | tt                      | RTL             | lasquad      | met              |
| flow_violations          | Routing and DRC violations of the stock OpenROAD flow                                                                       |           max 0 |            0 | tt                      | routed          | lasquad      | met              |
| flow_slack_slow          | Worst setup or hold slack, slow corner, 5 percent derate                                                                    |        min 0 ns |     0.369 ns | tt                      | routed          | lasquad      | met              |
| flow_slack_fast          | Worst setup or hold slack, fast corner, 5 percent derate                                                                    |        min 0 ns |     0.125 ns | tt                      | routed          | lasquad      | met              |
| p1db_stretch             | Input 1 dB compression from transient, worst state                                                                          |       min 8 dBm |     6.19 dBm | tt                      | chain           | lasquad      | missed (stretch) |
| phase_error_stretch      | RMS phase error, 16 states, 11.7 to 12.7 GHz, typical corner                                                                |       max 6 deg |     2.81 deg | tt                      | chain           | lasquad      | met (stretch)    |
| settling_0000_1111       | Phase distance from final value 20 ns after the 0000 to 1111 edge, out of reset                                             |       max 5 deg |     1.37 deg | ss_hot                  | chain           | lasquad      | met              |
| states_mismatch          | Worst state error at 12.2 GHz, every one of 20 mismatch samples of the chain                                                |   max 11.25 deg |     1.97 deg | tt sample 2             | chain           | lasquad      | met              |
| lag_1111_spread          | Sigma of word 1111's lag relative to word 0000 at 12.2 GHz, 20 mismatch samples                                             |     max 1.5 deg |    0.053 deg | tt, sigma of 20 samples | chain           | lasquad      | met (stretch)    |
| arm_wiring               | Wiring resistance of the worst switched arm over its switch's own Ron, drawn cores                                          |        max 0.25 |       0.1618 | tt                      | extracted cores | lasquad      | met              |
| body_shift               | Largest move of a drawn bit's shift with its body network shorted or at ten times, over a third of its phase share          |           max 1 |       0.4133 | tt                      | extracted cores | lasquad      | met              |
| body_return_loss         | Largest move of a drawn bit's return loss in either state, taken up to 20 dB, with its body network shorted or at ten times |      max 1.5 dB |      1.22 dB | tt                      | extracted cores | lasquad      | met              |
| body_loss_difference     | Largest move of a drawn bit's loss difference with its body network shorted or at ten times                                 |      max 0.1 dB |     0.079 dB | tt                      | extracted cores | lasquad      | met              |
| channel_p1db             | Channel input 1 dB compression at 12.2 GHz from transient, word 0000                                                        |      min -3 dBm |    -1.31 dBm | tt                      | channel         | lasquad_rx   | met              |
| channel_gain             | Channel gain at 12.2 GHz, mean over the 16 words                                                                            |       0 to 4 dB |     +0.23 dB | ss_hot                  | channel         | lasquad_rx   | met              |
| channel_flatness         | Channel gain across 11.7 to 12.7 GHz, peak to peak, worst word                                                              |      max 1.5 dB |      1.06 dB | ss_hot                  | channel         | lasquad_rx   | met              |
| channel_rms_phase        | Channel RMS phase error over the 15 shifted words, worst frequency in band                                                  |      max 10 deg |     5.30 deg | ff_cold                 | channel         | lasquad_rx   | met              |
| channel_rms_amplitude    | Channel RMS amplitude error over the 16 words, worst frequency in band                                                      |        max 1 dB |      0.45 dB | ss_hot                  | channel         | lasquad_rx   | met              |
| channel_return_loss      | Channel input and output return loss, 16 words, 11.7 to 12.7 GHz                                                            |       min 10 dB |     11.10 dB | ss_cold                 | channel         | lasquad_rx   | met              |
| stage_input_return_loss  | Gain stage input return loss across the band, ground estimate as drawn and at half again                                    |       min 14 dB |     17.99 dB | ss_cold                 | stage           | lasquad_rx   | met              |
| stage_output_return_loss | Gain stage output return loss across the band, ground estimate as drawn and at half again                                   |       min 10 dB |     16.59 dB | ss_cold                 | stage           | lasquad_rx   | met              |
| stage_stability          | Gain stage stability, smaller of mu and mu' from 1 to 40 GHz                                                                |        min 1.05 |      1.06861 | ff_wcs_cold_low         | stage           | lasquad_rx   | met              |
| reference_startup        | Stage current 2 us after a vdd ramp of 1 us and of 100 us, en high, from its final value                                    |        max 10 % |   0.000013 % | ss_bcs_cold_low         | stage           | lasquad_rx   | met              |
| gain_settling            | Stage gain at 12.2 GHz 100 ns after en rises, from that of the enabled stage                                                |      max 0.5 dB |     0.010 dB | fs_wcs_cold_low         | stage           | lasquad_rx   | met              |
| stage_quiet              | Stage output other than the 12.2 GHz tone over the last 2 ns of the en transient, against the tone                          |      max -30 dB |    -36.47 dB | ss_bcs_cold_low         | stage           | lasquad_rx   | met              |
| stage_current            | Stage supply current with en high, reference included                                                                       |        max 6 mA |      5.89 mA | tt                      | stage           | lasquad_rx   | met              |
| stage_off_current        | Stage supply current with en low, from a transient                                                                          |        max 1 uA |    0.0028 uA | tt                      | stage           | lasquad_rx   | met              |
| stage_noise_figure       | Gain stage noise figure at 12.2 GHz, estimate from .noise                                                                   |        max 5 dB |      4.20 dB | tt                      | stage           | lasquad_rx   | met              |
| model_channel_phase      | Model against transistors, channel S21 phase at 12.2 GHz, worst word                                                        |       max 2 deg | 0.000037 deg | ff_hot_low              | model           | lasquad_rx   | met              |
| model_channel_gain       | Model against transistors, channel S21 magnitude at 12.2 GHz, worst word                                                    |      max 0.3 dB |  0.000009 dB | tt                      | model           | lasquad_rx   | met              |
| amp_input_return_loss    | Input return loss of the stage with the extracted core, worst over 11.7 to 12.7 GHz                                         |       min 14 dB |     23.47 dB | tt                      | drawn stage     | amp_slice    | met              |
| bit180_spread            | Sigma of the extracted 180 degree bit's phase shift at 12.2 GHz, mismatch                                                   |     max 1.5 deg |    0.028 deg | tt, sigma of 30 samples | slice           | bit180_slice | met              |
| bit22_phase              | Phase-shift error of the extracted 22.5 degree bit at 12.2 GHz, against its 1.0 deg share                                   |     -1 to 1 deg |    +0.15 deg | tt                      | slice           | bit22_slice  | met              |
| bit45_phase              | Phase-shift error of the extracted 45 degree bit at 12.2 GHz, against its 1.5 deg share                                     | -1.5 to 1.5 deg |    +0.16 deg | tt                      | slice           | bit45_slice  | met              |
| bit90_phase              | Phase-shift error of the extracted 90 degree bit at 12.2 GHz, against its 2.5 deg share                                     | -2.5 to 2.5 deg |    -0.12 deg | tt                      | slice           | bit90_slice  | met              |
<!-- end generated -->

### 4.3 By corner

<!-- generated: by_corner -->
The table below holds every row that is judged at all corners, by corner, from `signoff run signoff/lasquad.toml`. Columns are named by row as in section 4.2.

| Corner           | states (deg) | phase_error (deg) | amplitude_error (dB) | insertion_loss (dB) | return_loss (dB) | settling (deg) | model_phase (deg) | model_gain (dB) | settling_0000_1111 (deg) |
|------------------|-------------:|------------------:|---------------------:|--------------------:|-----------------:|---------------:|------------------:|----------------:|-------------------------:|
| tt               |         1.87 |              2.81 |                 0.31 |                7.76 |            13.08 |           1.37 |          0.000010 |        0.000001 |                     1.28 |
| ss_cold          |         3.26 |              2.44 |                 0.43 |                8.29 |            11.86 |           1.35 |          0.000009 |        0.000002 |                     1.30 |
| ss_hot           |         5.15 |              3.43 |                 0.47 |                9.25 |            11.40 |           1.43 |          0.000009 |        0.000002 |                     1.37 |
| ff_cold          |         5.68 |              5.15 |                 0.24 |                7.13 |            11.40 |           1.34 |          0.000032 |        0.000001 |                     1.21 |
| ff_wcs_cold_low  |         3.17 |              2.46 |                 0.40 |                7.82 |            12.22 |           1.30 |          0.000007 |        0.000001 |                     1.26 |
| ff_wcs_cold_high |         3.77 |              3.17 |                 0.37 |                7.15 |            11.68 |           1.31 |          0.000020 |        0.000001 |                     1.27 |
| fs_wcs_cold_low  |         2.89 |              2.36 |                 0.40 |                7.90 |            12.34 |           1.32 |          0.000011 |        0.000002 |                     1.27 |
| ff_wcs_hot_low   |         4.09 |              2.69 |                 0.44 |                8.74 |            12.24 |           1.37 |          0.000023 |        0.000001 |                     1.32 |
| ss_bcs_hot_low   |         3.41 |              3.28 |                 0.25 |                9.18 |            11.41 |           1.46 |          0.000013 |        0.000002 |                     1.32 |
| ss_bcs_cold_low  |         2.72 |              3.41 |                 0.25 |                8.24 |            12.73 |           1.38 |          0.000009 |        0.000002 |                     1.24 |
| ss_bcs_typ       |         2.76 |              3.54 |                 0.27 |                7.95 |            12.66 |           1.42 |          0.000014 |        0.000001 |                     1.28 |
| ff_hot_low       |         2.51 |              3.17 |                 0.24 |                8.66 |            12.81 |           1.40 |          0.000024 |        0.000002 |                     1.26 |
<!-- end generated -->

### 4.4 Words at tt

<!-- generated: words -->
The table below holds every word at tt across the band, reduced by the measurement package from the Touchstone files of the sparams bench of `signoff run signoff/lasquad.toml` (source chain).

| Word | Ideal lag (deg) | Lag at 12.2 GHz (deg) | Error at 12.2 GHz (deg) | Worst error in band (deg) | Loss at 12.2 GHz (dB) | Return loss, worst in band (dB) |
|------|----------------:|----------------------:|------------------------:|--------------------------:|----------------------:|--------------------------------:|
| 0000 |             0.0 |                  0.00 |                   +0.00 |                     +0.00 |                  7.62 |                           14.76 |
| 0001 |            22.5 |                 22.94 |                   -0.44 |                     -0.85 |                  7.60 |                           14.41 |
| 0010 |            45.0 |                 43.82 |                   +1.18 |                     +1.89 |                  7.65 |                           13.38 |
| 0011 |            67.5 |                 66.70 |                   +0.80 |                     +1.89 |                  7.63 |                           13.10 |
| 0100 |            90.0 |                 89.80 |                   +0.20 |                     -2.05 |                  7.76 |                           15.33 |
| 0101 |           112.5 |                112.79 |                   -0.29 |                     -2.97 |                  7.75 |                           13.96 |
| 0110 |           135.0 |                136.12 |                   -1.12 |                     -3.62 |                  7.88 |                           14.84 |
| 0111 |           157.5 |                159.16 |                   -1.66 |                     -4.60 |                  7.87 |                           13.08 |
| 1000 |           180.0 |                180.55 |                   -0.55 |                     -4.29 |                  7.73 |                           15.71 |
| 1001 |           202.5 |                203.42 |                   -0.92 |                     -4.23 |                  7.72 |                           15.43 |
| 1010 |           225.0 |                224.61 |                   +0.39 |                     -2.73 |                  7.77 |                           14.50 |
| 1011 |           247.5 |                247.43 |                   +0.07 |                     -2.60 |                  7.75 |                           14.20 |
| 1100 |           270.0 |                270.32 |                   -0.32 |                     -3.46 |                  7.80 |                           15.24 |
| 1101 |           292.5 |                293.23 |                   -0.73 |                     -3.43 |                  7.80 |                           14.33 |
| 1110 |           315.0 |                316.40 |                   -1.40 |                     -4.15 |                  7.91 |                           15.29 |
| 1111 |           337.5 |                339.37 |                   -1.87 |                     -4.19 |                  7.91 |                           13.38 |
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

| Item                          | Reason                                                                                                                                                                                                                                                                                                                                                                          |
|-------------------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| `p1db_stretch`                | stretch row missed at +6.19 dBm in word 1111 against +8 dBm at tt (signoff sim signoff/lasquad.toml p1db --corner tt, 13 minutes on the four extracted cores), the switch junctions at 0 V clamp the RF nodes, and the biased RF path behind DC blocks that +8 dBm needs, with its own start-up row, is not built                                                               |
| `bits:budget:bit180_phase`    | +5.78 deg at ff_cold and -5.07 deg at ss_hot against its 4.0 deg share (make bits), the MIM corner moves the shift by 5 deg each way since the bodies are tied and the chain's return loss was traded in                                                                                                                                                                        |
| `bits:budget:bit180_loss`     | 0.60 dB HP/LP difference at ss_hot against its 0.5 dB share (make bits), MIM sizes and inductors trade it against the phase share and the chain's return loss                                                                                                                                                                                                                   |
| `bits:budget:bit90_phase`     | +3.29 deg at ff_cold and -2.29 deg at ss_hot against its 2.5 deg share (make bits), re-centred with the other bits for the chain's return loss                                                                                                                                                                                                                                  |
| `bits:budget:bit90_loss`      | 0.50 dB HP/LP difference at ss_bcs_hot_low against its 0.4 dB share (make bits), re-centred with the other bits for the chain's return loss                                                                                                                                                                                                                                     |
| `bits:budget:bit45_phase`     | +1.96 deg at ff_wcs_cold_low and -1.90 deg at ss_bcs_hot_low against its 1.5 deg share (make bits), the MIM corner moves the shift by about 3.9 deg from bcs to wcs                                                                                                                                                                                                             |
| `bits:budget:bit45_loss`      | 0.40 dB HP/LP difference at ss_hot against its 0.3 dB share (make bits), the extracted wiring adds 12 to 15 percent to every Ron                                                                                                                                                                                                                                                |
| `bits:budget:bit45_mean_loss` | 2.20 dB at ss_hot against its 2.0 dB share (make bits), the high-pass switch that balances the loss difference adds its own loss                                                                                                                                                                                                                                                |
| `bits:budget:bit22_phase`     | +1.03 deg at ff_wcs_cold_high against its 1.0 deg share (make bits), re-centred with the other bits for the chain's return loss                                                                                                                                                                                                                                                 |
| `bits:budget:bit22_mean_loss` | 1.56 dB at ss_hot against its 1.5 dB share (make bits), the high-pass switch that balances the loss difference adds its own loss                                                                                                                                                                                                                                                |
| `bits:rule:bit180_resonance`  | the series arms resonate at 16.1 GHz at the wcs MIM corner against the 16.4 GHz rule, and their MIM share is 59 percent against 6 to 10 percent in the shunt arms, whose junctions and windings fill their C'                                                                                                                                                                   |
| `amp_core_hbt_wiring`         | tool: Magic extracts no resistance in the wires to an npn13G2 (signoff note on lasquad_amp_core in amp_slice and lasquad_rx), so the straps at xq1 stand as a hand estimate from the kit's sheet and via resistances (0.1 to 0.25 ohm emitter beside the 3.9 ohm xre, 0.07 ohm base, 0.25 ohm collector, 0.7 ohm feedback), with no DC resistance run on the extracted core yet |
<!-- end generated -->

## 5. Error budget across the bits

Bit errors add per state. Each bit is given a share of the phase error, of the loss difference between its two states and of the mean loss, so that with every share of one sign word 1111 carries 9.0 degrees against the 11.25 degree state limit and the RMS phase error over the 15 shifted words is 5.3 degrees. The remaining 2.25 degrees are left for interaction between the bits and for extraction. Return loss is not split. Reflections that line up through the low-loss bits add up, so that 15 dB per bit would leave the chain near 8.1 dB, and each bit's return loss is therefore judged through the cascade at every corner.

<!-- generated: budget -->
The table below holds each bit's worst figure over the corners against its share of the error budget. The figures come from the block runs of the model bench of `signoff run signoff/lasquad.toml`, each bit alone with its driver at the corner and its drawn cells extracted as in the chain. The return-loss share is set from the chain at each corner, so the chain's worst return loss stands beside it.

| Bit (deg) | Figure                | Share          |     Worst | At               |
|-----------|-----------------------|----------------|----------:|------------------|
| 180       | Phase error           | 4 deg          | +5.78 deg | ff_cold          |
| 180       | HP/LP loss difference | 0.5 dB         |   0.60 dB | ss_hot           |
| 180       | Mean loss             | 4 dB           |   3.95 dB | ss_bcs_hot_low   |
| 180       | Return loss           | from the chain |  10.42 dB | ff_wcs_cold_low  |
| 90        | Phase error           | 2.5 deg        | +3.29 deg | ff_cold          |
| 90        | HP/LP loss difference | 0.4 dB         |   0.50 dB | ss_bcs_hot_low   |
| 90        | Mean loss             | 3 dB           |   1.71 dB | ss_hot           |
| 90        | Return loss           | from the chain |  15.33 dB | ss_bcs_hot_low   |
| 45        | Phase error           | 1.5 deg        | +1.96 deg | ff_wcs_cold_low  |
| 45        | HP/LP loss difference | 0.3 dB         |   0.40 dB | ss_hot           |
| 45        | Mean loss             | 2 dB           |   2.20 dB | ss_hot           |
| 45        | Return loss           | from the chain |  16.12 dB | ss_hot           |
| 22.5      | Phase error           | 1 deg          | +1.03 deg | ff_wcs_cold_high |
| 22.5      | HP/LP loss difference | 0.2 dB         |   0.18 dB | ss_hot           |
| 22.5      | Mean loss             | 1.5 dB         |   1.56 dB | ss_hot           |
| 22.5      | Return loss           | from the chain |  13.98 dB | ss_bcs_hot_low   |
| chain     | Return loss           | min 10 dB      |  11.40 dB | ss_hot           |
<!-- end generated -->

<!-- generated: budget_corners -->
The table below holds each bit's signed worst phase-shift error across the band (deg) by corner from the model bench, with the chain worst state of the sparams bench (states) at the same corner.

| Corner           | bit22 | bit45 | bit90 | bit180 | states |
|------------------|------:|------:|------:|-------:|-------:|
| tt               | +0.42 | +0.49 | +1.37 |  +3.65 |   1.87 |
| ss_cold          | +0.77 | +1.63 | -1.25 |  -4.01 |   3.26 |
| ss_hot           | +0.52 | +1.36 | -2.29 |  -5.07 |   5.15 |
| ff_cold          | +0.40 | -1.08 | +3.29 |  +5.78 |   5.68 |
| ff_wcs_cold_low  | +1.02 | +1.96 | +0.90 |  -3.38 |   3.17 |
| ff_wcs_cold_high | +1.03 | +1.86 | +1.35 |  +2.79 |   3.77 |
| fs_wcs_cold_low  | +0.96 | +1.87 | +0.73 |  -3.49 |   2.89 |
| ff_wcs_hot_low   | +0.84 | +1.80 | -1.28 |  -4.36 |   4.09 |
| ss_bcs_hot_low   | -0.88 | -1.90 | -2.20 |  +4.22 |   3.41 |
| ss_bcs_cold_low  | -0.58 | -1.51 | +2.02 |  +4.88 |   2.72 |
| ss_bcs_typ       | -0.64 | -1.62 | +2.02 |  +5.11 |   2.76 |
| ff_hot_low       | -0.52 | -1.37 | +1.91 |  +4.48 |   2.51 |

The table below holds each bit's worst HP/LP loss difference across the band (dB) by corner from the model bench, with the chain RMS amplitude of the sparams bench (amplitude_error) at the same corner.

| Corner           | bit22 | bit45 | bit90 | bit180 | amplitude_error |
|------------------|------:|------:|------:|-------:|----------------:|
| tt               | 0.040 |  0.14 |  0.33 |   0.44 |            0.31 |
| ss_cold          |  0.15 |  0.32 |  0.23 |   0.48 |            0.43 |
| ss_hot           |  0.18 |  0.40 |  0.24 |   0.60 |            0.47 |
| ff_cold          | 0.053 | 0.022 |  0.42 |   0.35 |            0.24 |
| ff_wcs_cold_low  |  0.14 |  0.28 |  0.21 |   0.35 |            0.40 |
| ff_wcs_cold_high |  0.10 |  0.22 |  0.21 |   0.33 |            0.37 |
| fs_wcs_cold_low  |  0.14 |  0.29 |  0.21 |   0.37 |            0.40 |
| ff_wcs_hot_low   |  0.17 |  0.36 |  0.22 |   0.43 |            0.44 |
| ss_bcs_hot_low   | 0.057 | 0.072 |  0.50 |   0.52 |            0.25 |
| ss_bcs_cold_low  | 0.055 | 0.041 |  0.47 |   0.45 |            0.25 |
| ss_bcs_typ       | 0.066 | 0.041 |  0.48 |   0.49 |            0.27 |
| ff_hot_low       | 0.039 | 0.067 |  0.47 |   0.40 |            0.24 |

The table below holds each bit's mean loss of the two states (dB) by corner from the model bench, with the chain loss of the sparams bench (insertion_loss) at the same corner.

| Corner           | bit22 | bit45 | bit90 | bit180 | insertion_loss |
|------------------|------:|------:|------:|-------:|---------------:|
| tt               |  1.28 |  1.77 |  1.51 |   3.34 |           7.76 |
| ss_cold          |  1.39 |  1.95 |  1.58 |   3.54 |           8.29 |
| ss_hot           |  1.56 |  2.20 |  1.71 |   3.93 |           9.25 |
| ff_cold          |  1.15 |  1.58 |  1.44 |   3.06 |           7.13 |
| ff_wcs_cold_low  |  1.30 |  1.85 |  1.53 |   3.31 |           7.82 |
| ff_wcs_cold_high |  1.17 |  1.65 |  1.44 |   3.08 |           7.15 |
| fs_wcs_cold_low  |  1.31 |  1.86 |  1.54 |   3.36 |           7.90 |
| ff_wcs_hot_low   |  1.47 |  2.09 |  1.66 |   3.67 |           8.74 |
| ss_bcs_hot_low   |  1.51 |  2.07 |  1.70 |   3.95 |           9.18 |
| ss_bcs_cold_low  |  1.35 |  1.85 |  1.58 |   3.54 |           8.24 |
| ss_bcs_typ       |  1.30 |  1.77 |  1.54 |   3.46 |           7.95 |
| ff_hot_low       |  1.42 |  1.98 |  1.65 |   3.68 |           8.66 |

The table below holds each bit's worst return loss of either state and port across the band (dB) by corner from the model bench, with the chain return loss of the sparams bench (return_loss) at the same corner.

| Corner           | bit22 | bit45 | bit90 | bit180 | return_loss |
|------------------|------:|------:|------:|-------:|------------:|
| tt               | 16.22 | 19.25 | 17.44 |  11.37 |       13.08 |
| ss_cold          | 15.65 | 16.49 | 17.56 |  10.74 |       11.86 |
| ss_hot           | 14.79 | 16.12 | 16.56 |  10.64 |       11.40 |
| ff_cold          | 16.95 | 17.90 | 17.72 |  11.94 |       11.40 |
| ff_wcs_cold_low  | 16.76 | 17.21 | 18.32 |  10.42 |       12.22 |
| ff_wcs_cold_high | 16.63 | 17.10 | 18.70 |  10.50 |       11.68 |
| fs_wcs_cold_low  | 16.45 | 17.01 | 18.20 |  10.52 |       12.34 |
| ff_wcs_hot_low   | 16.14 | 16.86 | 17.55 |  10.47 |       12.24 |
| ss_bcs_hot_low   | 13.98 | 19.98 | 15.33 |  11.48 |       11.41 |
| ss_bcs_cold_low  | 15.13 | 19.08 | 16.34 |  11.69 |       12.73 |
| ss_bcs_typ       | 14.97 | 19.10 | 16.17 |  11.65 |       12.66 |
| ff_hot_low       | 15.33 | 19.05 | 16.51 |  11.56 |       12.81 |
<!-- end generated -->

The plot below shows the worst figure of each bit over the corners against its share. It is made by `make datasheet` from the model bench of `signoff run signoff/lasquad.toml`, and its title names the run.

![Error budget per bit](plots/budget.png)

A share that a bit misses stands in signoff/pending (section 4.6). The chain rows hold with those errors, because the bits' errors at each corner do not all take one sign. The four bits were re-centred together on the chain's return loss, which is the thinnest row, and the bits' phase shares gave way to it (Design failures, section 9.4). Two rules of the architecture are not kept by the 180 degree bit. Its shunt arms take 6 to 10 percent of their C' from MIM against 59 percent in its series arms, because the junctions of the shunt switches, their strip coupling and the inductor windings fill most of those C', and its series arms resonate at 16.1 GHz at wcs, below the 16.4 GHz rule. The MIM corner therefore moves its shift by about 5 degrees each way.

## 6. Mismatch

Mismatch uses the mismatch sections of the PDK with fixed seeds at tt. Every switch is one device with several fingers and every paired capacitor a separate instance, because copies made with m share one mismatch draw.

<!-- generated: mismatch -->
The table below holds every mismatch row, each from fixed seeds at tt. A row without a statistic must hold in every sample, so its worst and least samples are given.

| Row             | Run          | Source | Samples | Statistic    |                 Figure |                  Least |         Limit |
|-----------------|--------------|--------|--------:|--------------|-----------------------:|-----------------------:|--------------:|
| bit180_spread   | lasquad      | slice  |      30 | sigma        |              0.028 deg |                        |   max 1.5 deg |
| states_mismatch | lasquad      | chain  |      20 | every sample | 1.97 deg (tt sample 2) | 1.75 deg (tt sample 1) | max 11.25 deg |
| lag_1111_spread | lasquad      | chain  |      20 | sigma        |              0.053 deg |                        |   max 1.5 deg |
| bit180_spread   | bit180_slice | slice  |      30 | sigma        |              0.028 deg |                        |   max 1.5 deg |
<!-- end generated -->

## 7. Switching

A word edge reaches each switch gate through `drv` and the 2.5 kohm rppd, whose time constant with the gate capacitance is held to 4 ns per switch at ss_hot, so that 20 ns is five time constants. Two settle benches run the whole circuit in a 12.2 GHz transient, with the register's synthesised netlist in the PDK's standard-cell SPICE in front of the macro. In each, vdd_logic ramps from 0 V in 1 ns with rst_n held low through 50 ohm, rst_n is released at 2 ns, and words are loaded by strobes 22 ns apart from word and load sources of 50 ohm with 100 ps edges. `settle` loads 0111 and then 1000 (48 ns), and `settle_0000_1111` loads 1111 out of reset (26 ns). The register's b outputs drive the macro's b pins, and a bench fails if any b pin sits between 10 and 90 percent of vdd_logic after reset, before each load or 20 ns after it. The phase is measured in windows of 10 cycles and the largest distance from the phase of the target word's `.sp` 20 ns after each load is printed. The transients run trapezoidal integration at a 2 ps step. The `step_accuracy` bench holds word 1000 through 12 ns and reads its phase 1.08 degrees from its own `.sp` with that setting, against 0.29 degree for trapezoidal at 1 ps, 1.07 degrees for gear at 1 ps and 2.5 degrees or more at 4 ps, so nearly all of the settle figure is that integrator offset, which each bench prints before every edge. At 1 ps a 48 ns record took about 30 minutes a corner with the four cores extracted with wire resistance, at the limit of a bench's run time, so the step was doubled. The edges ending in 1000 and 1111 were the worst at tt, ss_hot, ss_cold and ss_bcs_hot_low among every edge kind of the earlier 136 ns record (Design failures, section 8.2). The settling figure of every corner is in section 4.3.

<!-- generated: switching -->
The table below holds, by corner, the phase error that the model prints for its timed state change (transition_error_deg) and the gate time constant that it takes for each bit from the block transient, from the model bench of `signoff run signoff/lasquad.toml` (source model).

| Corner           | Transition error (deg) | bit22 tau (ns) | bit45 tau (ns) | bit90 tau (ns) | bit180 tau (ns) |
|------------------|-----------------------:|---------------:|---------------:|---------------:|----------------:|
| tt               |               0.000000 |          0.814 |          0.780 |          0.808 |           1.201 |
| ss_cold          |                0.00011 |          0.996 |          1.001 |          0.901 |           1.932 |
| ss_hot           |                0.00012 |          1.040 |          1.048 |          0.933 |           1.907 |
| ff_cold          |               0.000000 |          0.699 |          0.649 |          0.733 |           1.048 |
| ff_wcs_cold_low  |               0.000000 |          0.871 |          0.826 |          0.883 |           1.294 |
| ff_wcs_cold_high |               0.000000 |          0.787 |          0.718 |          0.851 |           1.187 |
| fs_wcs_cold_low  |               0.000005 |          0.909 |          0.875 |          0.900 |           1.505 |
| ff_wcs_hot_low   |               0.000001 |          0.911 |          0.871 |          0.906 |           1.359 |
| ss_bcs_hot_low   |               0.000025 |          0.980 |          1.011 |          0.838 |           1.953 |
| ss_bcs_cold_low  |               0.000040 |          0.950 |          0.966 |          0.832 |           1.976 |
| ss_bcs_typ       |               0.000002 |          0.833 |          0.832 |          0.763 |           1.489 |
| ff_hot_low       |               0.000000 |          0.832 |          0.814 |          0.793 |           1.236 |
<!-- end generated -->

## 8. Linearity

Compression is taken from a 12.2 GHz transient power sweep from -10 to +20 dBm in 2 dB steps, in words 0000 and 1111, through 50 ohm. The drain and source junctions of the switches sit at 0 V and clamp the RF nodes, so the stretch row of +8 dBm is missed in word 1111. Reaching it needs the RF nodes biased above 0 V behind DC blocks, which is left until every binding row is met.

<!-- generated: linearity -->
The table below holds the input 1 dB compression point of each word swept, from the 12.2 GHz transient power sweep of the p1db bench at tt in `signoff run signoff/lasquad.toml` (source chain).

| Word | Input P1dB (dBm) |
|------|-----------------:|
| 0000 |            +9.71 |
| 1111 |            +6.19 |

The table below holds the drain-source swing of every switch that is off in word 1111, over the last nanosecond of the same bench at +4 dBm input.

| Switch               | Vds least (V) | Vds greatest (V) |
|----------------------|--------------:|-----------------:|
| `xbit22.xcore.xmh`   |        -0.026 |           +0.036 |
| `xbit180.xcore.xme1` |        -0.729 |           +0.804 |
| `xbit180.xcore.xme2` |        -0.624 |           +0.683 |
| `xbit180.xcore.xmm1` |        -0.512 |           +0.545 |
| `xbit180.xcore.xmm2` |        -0.512 |           +0.545 |
| `xbit90.xcore.xmp1`  |        -0.471 |           +0.467 |
| `xbit90.xcore.xmp2`  |        -0.336 |           +0.334 |
| `xbit45.xcore.xmh`   |        -0.011 |           +0.013 |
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
The table below holds every drawn cell. Width and height are those of the layout drawn by `make layout`. Area, checks and wiring capacitance come from the slice configuration under Run, the first in name order that lists the cell, and Wire resistance says whether its extraction holds the resistance of the wiring as well as its capacitance. `signoff run signoff/amp_slice.toml` ended in SIGNOFF PASS, `signoff run signoff/bit180_slice.toml` in SIGNOFF PASS, `signoff run signoff/bit22_slice.toml` in SIGNOFF PASS, `signoff run signoff/bit45_slice.toml` in SIGNOFF PASS and `signoff run signoff/bit90_slice.toml` in SIGNOFF PASS (sources drawn stage and slice).

| Cell               | Width (um) | Height (um) | Area (um2) | DRC                | LVS                                 | Wiring (fF) | Wire resistance | Run          |
|--------------------|-----------:|------------:|-----------:|--------------------|-------------------------------------|------------:|-----------------|--------------|
| `bit180_core`      |      81.17 |       56.34 |       4573 | pass, no violation | pass, 20 devices and 14 ports match |       398.9 | yes             | bit180_slice |
| `bit90_core`       |      60.47 |       43.99 |       2660 | pass, no violation | pass, 10 devices and 10 ports match |       162.5 | yes             | bit90_slice  |
| `bit45_core`       |      66.10 |       78.61 |       5196 | pass, no violation | pass, 15 devices and 12 ports match |       227.4 | yes             | bit45_slice  |
| `bit22_core`       |      58.08 |       80.14 |       4655 | pass, no violation | pass, 15 devices and 12 ports match |       219.0 | yes             | bit22_slice  |
| `drv`              |      12.90 |        8.74 |        113 | pass, no violation | pass, 6 devices and 5 ports match   |         6.6 | no              | bit180_slice |
| `lasquad_amp_core` |     280.39 |      263.49 |      73881 | pass, no violation | pass, 43 devices and 7 ports match  |      1240.8 | yes             | amp_slice    |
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
The table below holds the DC resistance of every switched arm at tt, port to port through its on switch, from the resistance bench of `signoff run signoff/lasquad.toml` (source extracted cores). Each arm is read on the netlist that the chain simulates and on the core's schematic, whose arm is the switch's own Ron. The wiring is their difference, and its share is taken of that Ron. The drawn cores `bit180_core`, `bit90_core`, `bit22_core` and `bit45_core` are measured, each extracted from its layout. A core that is still schematic has no wiring of its own.

| Core          | Arm   | Netlist (ohm) | Schematic (ohm) | Wiring (ohm) | Share of Ron | Within 0.25 |
|---------------|-------|--------------:|----------------:|-------------:|-------------:|-------------|
| `bit180_core` | `me1` |          9.58 |            8.33 |         1.24 |        0.149 | yes         |
| `bit180_core` | `me2` |          9.58 |            8.33 |         1.24 |        0.149 | yes         |
| `bit180_core` | `mm1` |          6.56 |            5.67 |         0.89 |        0.157 | yes         |
| `bit180_core` | `ms1` |          3.52 |            3.04 |         0.48 |        0.158 | yes         |
| `bit180_core` | `ms2` |          3.52 |            3.04 |         0.48 |        0.158 | yes         |
| `bit90_core`  | `mp1` |         11.62 |           10.00 |         1.62 |        0.162 | yes         |
| `bit90_core`  | `mp2` |         11.60 |           10.00 |         1.59 |        0.159 | yes         |
| `bit90_core`  | `ms`  |          4.37 |            3.78 |         0.59 |        0.157 | yes         |
| `bit45_core`  | `ma1` |          7.51 |            6.62 |         0.89 |        0.134 | yes         |
| `bit45_core`  | `ma2` |          7.51 |            6.62 |         0.89 |        0.134 | yes         |
| `bit45_core`  | `mh`  |         21.62 |           19.33 |         2.29 |        0.118 | yes         |
| `bit45_core`  | `ms`  |          6.62 |            5.79 |         0.82 |        0.142 | yes         |
| `bit22_core`  | `ma1` |         12.33 |           10.91 |         1.42 |        0.130 | yes         |
| `bit22_core`  | `ma2` |         12.33 |           10.91 |         1.42 |        0.130 | yes         |
| `bit22_core`  | `mh`  |         11.26 |            9.96 |         1.30 |        0.131 | yes         |
| `bit22_core`  | `ms`  |          5.48 |            4.75 |         0.72 |        0.152 | yes         |

The worst arm is `mp1` of `bit90_core`, whose wiring adds 0.162 of its switch's Ron against the limit of 0.25 (row arm_wiring).
<!-- end generated -->

### 10.3 Switch bodies

Each switch sits inside its own ptap ring, 0.3 um from its active and joined gates, whose contacts and Metal1 are broken only where the gate strap leaves. Each ring joins the core's vss pin through wide via-arrayed metal, so that the body of every finger reaches vss through a few ohm that the drawing sets, and every bit is centred on that. The body bench runs each drawn bit with that network as extracted, shorted and at ten times.

<!-- generated: body -->
The table below holds each drawn bit alone with its driver at tt, from the body bench of `signoff run signoff/lasquad.toml` (source extracted cores). Every resistor of the extracted core whose two nodes are both vss nodes is the network from the switch bodies to vss. It is taken as extracted, shorted (x 0.001) and at ten times. Shift is at 12.2 GHz, loss at 12.2 GHz, return loss the worst across the band taken up to 20 dB, and loss difference the largest across the band.

| Bit    | Body network | Resistors | Shift (deg) | HP loss (dB) | LP loss (dB) | HP return loss (dB) | LP return loss (dB) | Loss difference (dB) |
|--------|--------------|----------:|------------:|-------------:|-------------:|--------------------:|--------------------:|---------------------:|
| bit180 | x 1          |       110 |     180.014 |        3.319 |        3.370 |               11.37 |               11.88 |                0.441 |
| bit180 | x 0.001      |       110 |     180.112 |        3.234 |        3.296 |               11.45 |               11.76 |                0.453 |
| bit180 | x 10         |       110 |     179.628 |        3.996 |        3.960 |               10.57 |               13.10 |                0.362 |
| bit90  | x 1          |       207 |      89.876 |        1.595 |        1.431 |               17.44 |               19.74 |                0.334 |
| bit90  | x 0.001      |       207 |      89.867 |        1.583 |        1.428 |               17.51 |               19.71 |                0.327 |
| bit90  | x 10         |       207 |      90.008 |        1.702 |        1.463 |               16.85 |               20.00 |                0.394 |
| bit45  | x 1          |       367 |      45.156 |        1.739 |        1.800 |               20.00 |               19.25 |                0.139 |
| bit45  | x 0.001      |       367 |      45.149 |        1.720 |        1.784 |               20.00 |               19.31 |                0.142 |
| bit45  | x 10         |       367 |      45.247 |        1.900 |        1.938 |               20.00 |               18.83 |                0.106 |
| bit22  | x 1          |       288 |      22.656 |        1.275 |        1.285 |               16.22 |               17.34 |                0.040 |
| bit22  | x 0.001      |       288 |      22.644 |        1.246 |        1.260 |               16.14 |               17.35 |                0.043 |
| bit22  | x 10         |       288 |      22.794 |        1.513 |        1.504 |               17.11 |               17.33 |                0.025 |

The largest move of each bit from the run as extracted is given below against its bounds: a third of the bit's phase share, 1.5 dB of return loss in either state and 0.1 dB of loss difference (rows body_shift, body_return_loss and body_loss_difference).

| Bit    | Shift move (deg) | Third of share (deg) | Return-loss move (dB) | Loss-difference move (dB) |
|--------|-----------------:|---------------------:|----------------------:|--------------------------:|
| bit180 |             0.39 |                 1.33 |                  1.22 |                     0.079 |
| bit90  |             0.13 |                 0.83 |                  0.59 |                     0.061 |
| bit45  |            0.091 |                 0.50 |                  0.43 |                     0.032 |
| bit22  |             0.14 |                 0.33 |                  0.89 |                     0.015 |
<!-- end generated -->

### 10.4 Shift from schematic to extraction

Extraction moves every bit, because the Metal2-doubled finger strips add 0.29 to 0.30 fF per um of switch width between drain and source, the wiring adds 12 to 16 percent to every Ron, and the body ties put the junctions on vss. At the sizes of the schematic centring, the extracted 22.5 and 45 degree bits moved from -0.02 to -3.23 degrees and from -0.18 to -7.16 degrees at tt, and the redrawn 180 and 90 degree bits read +2.74 to +7.72 degrees and -9.54 to -6.42 degrees over the twelve corners (`make bits`). Every bit was re-centred on its extracted netlist, and then all four together on the chain's return loss, which the cascade of the separately centred bits held at only 8.10 dB at ff_cold. Design failures, sections 9.1 to 9.4, records each attempt.

### 10.5 Wiring sensitivity

Adding 2 fF to any one core node, or half again the wrapper's ground estimate, must move a bit's shift by no more than 1 degree, so that the wiring of the schematic bits cannot shift them further than their estimates allow.

<!-- generated: sensitivity -->
The table below holds the change of each bit's shift at 12.2 GHz for 2 fF added to one core node, and for every ground estimate of the wrapper at 1.5 times, from `make sensitivity` at tt. A drawn core takes the capacitor at each of its ports, one node a net, and nodes that carry no device terminal read 0.000 degree and are left out.

| Bit    | Node or estimate        | Change | Shift (deg) |
|--------|-------------------------|--------|------------:|
| bit22  | in                      | +2 fF  |      -0.025 |
| bit22  | out                     | +2 fF  |      -0.004 |
| bit22  | series1                 | +2 fF  |      -0.029 |
| bit22  | series2                 | +2 fF  |      -0.017 |
| bit22  | balance                 | +2 fF  |      -0.033 |
| bit22  | shunt1                  | +2 fF  |      -0.081 |
| bit22  | shunt2                  | +2 fF  |      -0.082 |
| bit22  | ground1                 | +2 fF  |      +0.000 |
| bit22  | ground2                 | +2 fF  |      +0.000 |
| bit22  | lgnd1+lgnd2+lgnd3+lgnd4 | x 1.5  |      +0.057 |
| bit45  | in                      | +2 fF  |      -0.024 |
| bit45  | out                     | +2 fF  |      -0.014 |
| bit45  | series1                 | +2 fF  |      -0.079 |
| bit45  | series2                 | +2 fF  |      -0.023 |
| bit45  | balance                 | +2 fF  |      -0.042 |
| bit45  | shunt1                  | +2 fF  |      -0.102 |
| bit45  | shunt2                  | +2 fF  |      -0.095 |
| bit45  | ground1                 | +2 fF  |      +0.000 |
| bit45  | ground2                 | +2 fF  |      +0.000 |
| bit45  | lgnd1+lgnd2+lgnd3+lgnd4 | x 1.5  |      +0.255 |
| bit90  | in                      | +2 fF  |      +0.032 |
| bit90  | out                     | +2 fF  |      +0.011 |
| bit90  | series1                 | +2 fF  |      -0.073 |
| bit90  | series2                 | +2 fF  |      -0.095 |
| bit90  | shunt1                  | +2 fF  |      -0.132 |
| bit90  | shunt2                  | +2 fF  |      -0.142 |
| bit90  | bridge                  | +2 fF  |      +0.033 |
| bit90  | lgnd1+lgnd2+lgnd3+lgnd4 | x 1.5  |      -0.251 |
| bit180 | in                      | +2 fF  |      +0.012 |
| bit180 | out                     | +2 fF  |      +0.012 |
| bit180 | series1                 | +2 fF  |      -0.256 |
| bit180 | series2                 | +2 fF  |      -0.256 |
| bit180 | shunt1                  | +2 fF  |      +0.793 |
| bit180 | shunt2                  | +2 fF  |      +0.794 |
| bit180 | mid                     | +2 fF  |      -0.155 |
| bit180 | shunt_mid               | +2 fF  |      +0.465 |
| bit180 | ground1                 | +2 fF  |      -0.000 |
| bit180 | ground2                 | +2 fF  |      -0.000 |
| bit180 | ground3                 | +2 fF  |      -0.000 |
| bit180 | lgnd1+lgnd2+lgnd3       | x 1.5  |      -0.684 |
<!-- end generated -->

## 11. Gain stage and receive channel

The gain stage `lasquad_amp` (spice/lasquad_amp.spice) follows the shifter and recovers its loss, and the two form the receive channel `lasquad_rx` (spice/lasquad_rx.spice). The stage is one npn13G2 in common emitter with resistive shunt feedback (an rppd from collector to base, with a MIM in series) and emitter degeneration, which set its gain, input match and compression by resistors rather than by the device's transconductance. MIM DC blocks at both ports keep the bias off the shifter, whose RF nodes return to vss. The input and load inductors (ind_q15) and the emitter's ground-return estimate are placed in the wrapper, outside the drawn core `lasquad_amp_core`. A low-noise amplifier ahead of the shifter sets the noise figure of the receive channel, so the stage is judged on gain, match, stability, linearity and current, and its noise figure is an estimate from .noise at tt.

```
                  b3  b2  b1  b0                 en
                   |   |   |   |                  |
 rfin ---[ lasquad, 4-bit shifter ]--- mid ---[ lasquad_amp ]--- rfout
                        |                         |
                       vdd                       vdd
```

### 11.1 Pins

The channel `lasquad_rx` has the following pins.

| Pin | Direction | Description |
|---|---|---|
| rfin | inout | RF input, the shifter's rfin, 50 ohm, returned to vss at DC inside the macro |
| rfout | output | RF output of the stage, 50 ohm, AC-coupled inside |
| b3, b2, b1, b0 | input | Control word, as on the shifter |
| en | input | CMOS level on vdd, 1 turns the stage's bias on |
| vdd | supply | Supply of the drivers and the stage |
| vss | supply | Ground and substrate |

The stage `lasquad_amp` has the following pins.

| Pin | Direction | Description |
|---|---|---|
| rfin | input | From the shifter's rfout, AC-coupled inside |
| rfout | output | 50 ohm, AC-coupled inside |
| en | input | CMOS level on vdd, 1 turns the bias on |
| vdd | supply | Stage supply |
| vss | supply | Ground and substrate |

The wrapper's parameter `ground` scales the emitter's ground-return estimate, and the stage's match rows are held with it as drawn and at 1.5.

### 11.2 Bias

The stage is biased from a PTAT reference inside the core. An error amplifier forces the base-emitter voltage of one unit emitter (xref_q1) to equal that of eight unit emitters (xref_q2a to xref_q2h) plus the drop across xref_r. Each leg then carries VT ln(8)/R, and the stage's transconductance holds over temperature. A PMOS source of ten units (xref_m3) feeds that current into the bias mirror xq2, which has one tenth of the emitter area of the RF device xq1. The mirror reaches the base of xq1 through the 2 kohm rppd xrb, with a MIM to vss at its feed. xrb2 in the mirror's own diode loop is 63 times xrb, so the mirror's base drop exceeds that of xq1 and the mirror ratio rises as the HBT's beta falls. Beta falls most at 105 C with hbt wcs, where the stage's gain is shortest, so the stage's current rises there (about 5.9 mA at tt and 6.9 mA at ss_hot in `signoff sim signoff/lasquad_rx.toml amp_current`). With xrb2 at 21 times xrb the ratio fell with temperature, the transconductance Ic/VT fell by about a third from -40 to 105 C, and the channel's gain missed its window at ss_hot (Design failures, section 10.9).

As the reference is self-biased, it has a start-up path. While en is low the node kick is preset to vdd. When en rises, xref_ms pulls the PMOS gates low at once, and once the amplifier's tail runs, xref_md holds kick near vss, which leaves only the small pull-up current of xref_mw in the start-up leg. With en low, static pull-ups and pull-downs hold the PMOS gates at vdd and the tail and mirror feed at vss. The reference and the mirror then carry no current, and the stage draws only leakage. Start-up is judged from two supply ramps with en tied to vdd (row reference_startup), and the en edge by the gain 100 ns after it rises (row gain_settling).

### 11.3 Results by corner

The channel and the stage are judged at the twelve corners of section 3, with the HBT corner (hbt) set alongside the passive corners, wcs or bcs, and typical at tt.

<!-- generated: rx_by_corner -->
The table below holds every row of the channel and the stage that is judged at all corners, by corner, from `signoff run signoff/lasquad_rx.toml`, which ended in SIGNOFF PASS. Source names the netlist (section 4.1), and the worst corner of each row is given in section 4.2.

| Row                      | Source  | Limit      |       tt |  ss_cold |   ss_hot |  ff_cold | ff_wcs_cold_low | ff_wcs_cold_high | fs_wcs_cold_low | ff_wcs_hot_low | ss_bcs_hot_low | ss_bcs_cold_low | ss_bcs_typ | ff_hot_low |
|--------------------------|---------|------------|---------:|---------:|---------:|---------:|----------------:|-----------------:|----------------:|---------------:|---------------:|----------------:|-----------:|-----------:|
| channel_gain             | channel | 0 to 4 dB  |    +2.11 |    +1.05 |    +0.23 |    +2.79 |           +1.57 |            +2.41 |           +1.47 |          +0.79 |          +0.73 |           +1.49 |      +2.02 |      +1.30 |
| channel_flatness         | channel | max 1.5 dB |     0.59 |     0.90 |     1.06 |     0.56 |            0.77 |             0.68 |            0.80 |           0.90 |           0.63 |            0.51 |       0.53 |       0.59 |
| channel_rms_phase        | channel | max 10 deg |     2.93 |     3.01 |     3.95 |     5.30 |            2.73 |             3.24 |            2.73 |           3.07 |           3.14 |            3.51 |       3.70 |       3.34 |
| channel_rms_amplitude    | channel | max 1 dB   |     0.31 |     0.42 |     0.45 |     0.25 |            0.39 |             0.37 |            0.40 |           0.43 |           0.26 |            0.25 |       0.27 |       0.25 |
| channel_return_loss      | channel | min 10 dB  |    12.74 |    11.10 |    11.44 |    11.31 |           11.45 |            11.27 |           11.36 |          11.92 |          11.96 |           13.00 |      12.82 |      13.12 |
| stage_input_return_loss  | stage   | min 14 dB  |    23.47 |    17.99 |    19.41 |    26.96 |           18.10 |            18.60 |           18.06 |          19.52 |          24.28 |           28.29 |      25.05 |      23.87 |
| stage_output_return_loss | stage   | min 10 dB  |    21.36 |    16.59 |    17.63 |    24.43 |           16.68 |            17.11 |           16.65 |          17.73 |          25.37 |           23.92 |      24.97 |      25.32 |
| stage_stability          | stage   | min 1.05   |     1.07 |     1.07 |     1.07 |     1.07 |            1.07 |             1.07 |            1.07 |           1.07 |           1.07 |            1.07 |       1.07 |       1.07 |
| reference_startup        | stage   | max 10 %   | 0.000001 | 0.000011 | 0.000002 | 0.000005 |        0.000003 |         0.000009 |        0.000009 |       0.000001 |       0.000002 |        0.000013 |   0.000001 |   0.000002 |
| gain_settling            | stage   | max 0.5 dB |   0.0039 |   0.0097 |   0.0034 |   0.0081 |           0.010 |           0.0089 |           0.010 |         0.0026 |         0.0041 |          0.0078 |     0.0057 |     0.0046 |
| stage_quiet              | stage   | max -30 dB |   -39.87 |   -36.79 |   -40.85 |   -38.19 |          -36.60 |           -37.19 |          -36.64 |         -40.91 |         -40.17 |          -36.47 |     -39.42 |     -40.24 |
| model_channel_phase      | model   | max 2 deg  | 0.000022 | 0.000014 | 0.000013 | 0.000021 |        0.000020 |         0.000026 |        0.000019 |       0.000025 |       0.000008 |        0.000012 |   0.000013 |   0.000037 |
| model_channel_gain       | model   | max 0.3 dB | 0.000009 | 0.000009 | 0.000004 | 0.000002 |        0.000004 |         0.000003 |        0.000004 |       0.000004 |       0.000002 |        0.000005 |   0.000008 |   0.000002 |
<!-- end generated -->

<!-- generated: rx_typical -->
The table below holds the rows of the channel and the stage that are judged at fewer corners, each with its figure, from `signoff run signoff/lasquad_rx.toml`, which ended in SIGNOFF PASS.

| Row                | Description                                                          |      Limit |     Value | At  | Source  | Run        | Status |
|--------------------|----------------------------------------------------------------------|-----------:|----------:|-----|---------|------------|--------|
| channel_p1db       | Channel input 1 dB compression at 12.2 GHz from transient, word 0000 | min -3 dBm | -1.31 dBm | tt  | channel | lasquad_rx | met    |
| stage_current      | Stage supply current with en high, reference included                |   max 6 mA |   5.89 mA | tt  | stage   | lasquad_rx | met    |
| stage_off_current  | Stage supply current with en low, from a transient                   |   max 1 uA | 0.0028 uA | tt  | stage   | lasquad_rx | met    |
| stage_noise_figure | Gain stage noise figure at 12.2 GHz, estimate from .noise            |   max 5 dB |   4.20 dB | tt  | stage   | lasquad_rx | met    |
<!-- end generated -->

### 11.4 Plots at tt

The plots below are made by `make datasheet` from the files of `signoff run signoff/lasquad_rx.toml` at tt, and each title names its run. The first shows the channel's gain and its input and output return loss across the band in the 16 words, from the Touchstone files of the rx_sparams bench. The second shows the stage's mu and mu' from 0.1 to 40 GHz, from stage_wide.s2p of the amp_sparams bench. Below 1 GHz both ports sit behind their DC blocks and are nearly lossless and mu tends to 1 there, and the stability row is judged from 1 GHz.

![Channel gain and return loss of the 16 words](plots/channel.png)
![Gain stage mu and mu'](plots/stability.png)

The next plot shows the channel's transducer gain in word 0000 against available input power at 12.2 GHz, from the transient records of the rx_p1db bench, with the 1 dB compression point marked. The last shows the stage's supply current after each vdd ramp of the amp_startup bench, with the band about the final current within which the reference_startup row must lie 2 us after the ramp.

![Channel compression in word 0000](plots/compression.png)
![Gain stage start-up after vdd ramps of 1 and 100 us](plots/startup.png)

### 11.5 Drawn core

`lasquad_amp_core` is drawn by layout/amp.py from the PCells of the PDK, with every size read from its netlist. The RF devices are placed around xq1 on wide straps, and the bias mirror and the reference are placed in rows joined by a channel router, with xref_q1 at the centre of the 3 by 3 array of the delta-VBE core. The slice configuration signoff/amp_slice.toml runs DRC, LVS and extraction with wire resistance of the core, and holds the stage's input return loss with the extracted core at tt.

<!-- generated: drawn_stage -->
The table below holds the rows of the drawn core from `signoff run signoff/amp_slice.toml`, which ended in SIGNOFF PASS (source drawn stage).

| Row                   | Description                                                                         |     Limit |    Value | At  | Source      | Run       | Status |
|-----------------------|-------------------------------------------------------------------------------------|----------:|---------:|-----|-------------|-----------|--------|
| amp_input_return_loss | Input return loss of the stage with the extracted core, worst over 11.7 to 12.7 GHz | min 14 dB | 23.47 dB | tt  | drawn stage | amp_slice | met    |

The table below holds the drawn core's size from `make layout`, and its checks and wiring capacitance from the same run.

| Cell               | Width (um) | Height (um) | Area (um2) | DRC                | LVS                                | Wiring (fF) | Wire resistance | Run       |
|--------------------|-----------:|------------:|-----------:|--------------------|------------------------------------|------------:|-----------------|-----------|
| `lasquad_amp_core` |     280.39 |      263.49 |      73881 | pass, no violation | pass, 43 devices and 7 ports match |      1240.8 | yes             | amp_slice |
<!-- end generated -->

The view below is made by `make layout-plots` from the layout of `make layout`.

![Drawn gain stage core](plots/layout_lasquad_amp_core.png)

### 11.6 Margins and open items

The stage was re-centred on its extracted core, and its thinnest margins at that point were the channel's mean gain at ss_hot (+0.23 dB against the 0 dB floor), the stage's supply current at tt (5.89 against 6 mA) and its stability (mu 1.069 against 1.05), all from `signoff sim signoff/lasquad_rx.toml` runs of the rx_sparams, amp_current and amp_sparams benches on the re-centred netlist. The stage's current follows the HBT's beta by design, and its spread over HBT mismatch was not simulated. The reference's MOS pairs (xref_m1 to xref_m4, xref_ma and xref_mb, xref_ml1 and xref_ml2) are placed side by side in their rows, not interdigitated or common-centroid, and the reference's mismatch was not simulated. Magic extracts no resistance in the wires to an npn13G2, so the straps around xq1 are a hand estimate (signoff/pending). The 127 kohm xrb2 is drawn as one straight rppd of 250 um, which sets the core's width at 280 um, and a folded resistor would narrow it. In the en transient (amp_enable) the operating point with en low, at zero current, sent the HBT model's self-heating limiter a NaN at every corner but tt, ngspice converged by gmin stepping, and `signoff run signoff/lasquad_rx.toml` notes that this operating point converged only by the transient fallback. The rows gain_settling and stage_quiet were read from those records.
