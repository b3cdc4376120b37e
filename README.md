# arcrx

arcrx is one lane of a 10 Gb/s optical receiver front end for chip-to-chip optical I/O, in the IHP SG13G2 process. It turns the current of a 150 fF photodiode into a differential CML signal with no inductor, from sg13_lv MOS devices, rsil resistors and cap_cmim capacitors only. The input stage is a feed-forward common-gate (FCG) stage, in which a two-device booster (M2, M3) drives the gate of the common-gate device M1, so the input impedance stays low at little headroom cost. An identical replica FCG on a dummy photodiode, low-passed, gives the reference, so the channel is pseudo-differential from its first node. A resistively loaded post-amplifier and a CML buffer follow. A gm-C integrator senses the outputs and sinks the average photocurrent at the input, which holds the operating point and the output offset from 0 to 500 µA of DC photocurrent. The pin low_range lowers the FCG load for strong lanes.

```
 photodiode                                                                     next-stage CML pair
 i_ph || 150 fF -- 50 ohm --+-- in ----[fcg, signal]---- fcg_out ---+
                                                                     +--[postamp]-- pa_p, pa_n --[buffer]--+-- outp, outn -->
 dummy photodiode: 150 fF cap_cmim -- 50 ohm rsil -- ref_in --[fcg, replica]-- RC low-pass -- fcg_ref --+       |
                                                                                                              |
              ctrl (gate of the signal fcg's DC sink M5) <--------------[dcloop] <-- rsil isolation, RC ------+
 iref -->[bias: mirrors, vb replica, constant-gm]--> vb, sink_ref, nb_ota, nb_pa, nb_buf
```

| pin | direction | function |
|---|---|---|
| in | input | photodiode current (light flows into the pin) |
| outp, outn | output | CML output, outp − outn positive with light |
| low_range | input | CMOS level; 0 selects the high range, 1 the low range |
| iref | input | 50 µA reference current, pushed into the pin |
| vdd, vss | supply | 1.08 V to 1.32 V, 0 °C to 100 °C |

## Results

The figures below come from the schematic with wire-load estimates, one run of `signoff sim signoff/arcrx.toml BENCH --corner CORNER` for each bench at each of the corners tt, ss_hot, ss_cold and ff_cold, on the design as committed here. Each gives the worst value over the corners that its row covers, and the corner where it falls. The offset row is the worst of 30 mismatch samples at each corner. CI recomputes every figure with `signoff run`.

| row | requirement | limit | worst (schematic) | corner | status |
|---|---|---|---|---|---|
| zt_high | high range, midband transimpedance | ≥ 54 dBΩ | 51.9 dBΩ | ss_cold | missed at ss_cold and ff_cold (54.1 at tt) |
| bw_high | high range, −3 dB bandwidth with the 150 fF photodiode | ≥ 5.0 GHz | 3.90 GHz | ss_hot | missed at ss_hot and ss_cold (5.12 at tt) |
| noise_high | high range, input noise averaged 100 MHz to 5 GHz, from .noise | ≤ 35 pA/√Hz | 27.9 pA/√Hz | ss_hot | met |
| p1db_low | low range, 1 dB compression input, peak-to-peak | ≥ 1.0 mA | 1.59 mA | ss_hot | met |
| offset | high range, output offset over 0 to 500 µA, worst of 30 samples | ≤ 10 mV | 2.49 mV | ss_hot | met |
| eye_high | high range, PRBS7 at 50 µA pp, vertical eye | ≥ 50 % | 76.5 % | ss_hot | met |
| power | supply power in either range | ≤ 24 mW | 11.6 mW | tt only | met |
| vcm_out | output common mode below vdd | ≤ 0.3 V | 0.271 V | ff_cold | met |
| function_tt | PRBS7 bit errors in both ranges | 0 | 0 | tt only | met |
| function | PRBS7 bit errors in both ranges | 0 | 0 | every corner | met |
| peaking | peaking of the signal and replica paths in both ranges | ≤ 3 dB | 0.41 dB | tt | met |
| loop_pm | DC loop phase margin, both ranges at 0 and 500 µA | ≥ 60° | 82.9° | ff_cold | met |
| startup | settling after a 1 µs supply ramp at 250 µA | ≤ 100 µs | 25.9 µs | ss_hot | met |
| model_bw | model bandwidth against the transistors | ≤ 10 % | | | not built (no model yet) |
| dr | input dynamic range, model (stretch) | ≥ 28 dB | | | not built (no model yet) |

zt_high, bw_high and noise_high are to be judged on the extracted core. The core is not drawn yet, so these figures come from the schematic with wire-load estimates, and the rows stay in `signoff/pending` until the extracted core holds them. At tt the transimpedance splits as 363 Ω for the input stage (M1 takes 0.86 of the input current), 1.04 for the post-amplifier and 1.35 for the buffer, and the low range sits 10.5 dB below the high range.

## Use

```
make          # netlists from the schematics, then every bench at tt with its figures
make check    # the Python tests, signoff run on each configuration in signoff/, then signoff/pending
```

The project needs ngspice, xschem, the SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of `signoff/arcrx.limits.toml` over the corners and the mismatch run, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows and parts that are not met or not built yet, with their best figures. `.ci/run` installs what the checks use and runs `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem schematics and symbols: the leaf cells fcg, postamp, buffer, dcloop and bias, and the levels core and arcrx |
| benches | ngspice testbenches, one per bench of the sign-off, and the parts that they share |
| arcrx | measurement code (`measure.py`), the figures of each bench (`post.py`) and the PRBS source writer (`patterns.py`) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the measurement code, their inputs in `tests/cases`, and the planted faults in `tests/faults` |
| doc | the design review (`design_review.rst`) and the design failures met on the way (`failures.rst`) |
