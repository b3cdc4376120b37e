# arcrx

arcrx is one lane of a 10 Gb/s optical receiver front end for chip-to-chip optical I/O, in the IHP SG13G2 process. It turns the current of a 150 fF photodiode into a differential CML signal with no inductor, from sg13_lv MOS devices, rsil resistors and cap_cmim capacitors only. The input stage is a feed-forward common-gate (FCG) stage, in which a two-device booster (M2, M3) drives the gate of the common-gate device M1, so the input impedance stays low at little headroom cost. A replica FCG of four copies on four copies of a dummy photodiode, loaded like the signal stage and not filtered, gives the reference, so the channel is pseudo-differential from its first node and rejects ripple on vdd. A resistively loaded post-amplifier with an RC-degenerated equalizing zero and a CML buffer follow. The post-amplifier tails run on a constant-gm current, and the buffer tail on a Vgs-over-rsil current that holds the buffer's load drop, and so the output common mode, nearly flat over corners. A gm-C integrator senses the outputs and sinks the average photocurrent at the input, which holds the operating point and the output offset from 0 to 500 µA of DC photocurrent. The pin low_range lowers the FCG load for strong lanes. The pins trim1 and trim0 set the length of the FCG load R1 in both FCGs, and the host chooses the code from rmon, a copy of iref through an rsil resistor drawn beside R1, so the transimpedance and the bandwidth stay centred over process and temperature.

```
 photodiode                                                                     next-stage CML pair
 i_ph || 150 fF -- 50 ohm --+-- in ----[fcg, signal]---- fcg_out ---+
                                                                     +--[postamp]-- pa_p, pa_n --[buffer]--+-- outp, outn -->
 dummy photodiode x4: 150 fF cap_cmim -- 50 ohm rsil -- ref_in --[fcg x4, replica]-- fcg_ref --+           |
                                                                                                          |
              ctrl (gate of the signal fcg's DC sink M5) <--------------[dcloop] <-- rsil isolation, RC --+
 iref -->[bias: mirrors, vb replica, constant-gm, Vgs/R, monitor copy]--> vb, sink_ref, nb_ota, nb_pa, nb_buf, rmon
 trim1, trim0 --> R1 of both FCGs;  rmon: 50 uA through the monitor rsil beside R1
```

| pin | direction | function |
|---|---|---|
| in | input | photodiode current (light flows into the pin) |
| outp, outn | output | CML output, outp − outn positive with light |
| low_range | input | CMOS level; 0 selects the high range, 1 the low range |
| trim1, trim0 | input | CMOS levels; the code of R1's length in Gray order (0 = 00 shortest, 1 = 01, 2 = 11, 3 = 10 longest), set by the host from rmon |
| iref | input | 50 µA reference current, pushed into the pin |
| rmon | output | monitor of the die's rsil, 0.2553 V at tt; read with 10 MΩ or more of input impedance |
| vdd, vss | supply | 1.08 V to 1.32 V, 0 °C to 100 °C |

The rsil bodies in the schematic netlists are on the kit's substrate net sub!, which a netlist that instantiates arcrx must declare global and tie to vss.

The host reads rmon after power-up, divides it by 0.2553 V and sets the code from the table in `arcrx/trim.py` (printed in the datasheet, section "Transimpedance trim"). It reads rmon again as the die's temperature moves, and steps to the neighbouring code, one step at a time, before the reading leaves the held code's window. zt_high and bw_high are met only for a code inside that window: a code kept while the die moves from one end of the temperature range to the other fails bw_high (code 2 set at 0 °C, at ss_hot) and zt_high (code 0 set at 100 °C, at ss_cold). The code changes only while the lane's data may be dropped, so a lane that cannot pause its data while the die's temperature moves does not hold these rows.

## Results

The datasheet, `doc/datasheet.rst`, gives every figure with its minimum, typical and maximum over the corners, the curves, the trim and its host procedure, the channel model and its long records, and the area. Every transistor figure below comes from the whole channel with the core (both input stages with their trim, the monitor resistor and the post-amplifier) drawn, extracted by the sign-off (capacitance only) and simulated in place of its schematic, while the buffer, the DC loop and the bias stay schematic with wire-load estimates. Each figure is taken at the code that the host step of the bench sets, and is the worst over the corners that its row covers, from `signoff run` in `.ci/run` on a fresh clone of the design as committed here. The corners are the four locked ones (tt, ss_hot, ss_cold, ff_cold) and four that the project adds: ff_cold_wcs (fast transistors with worst-case passives, design review R28), ss_cold_bcs (slow transistors with best-case passives, 0 °C, 1.08 V, where R1 was shortest before the trim) and the trim table's switch points ss_switch_bcs (39 °C, best-case passives) and ss_switch_wcs (69 °C, worst-case passives), both at ss and 1.08 V. The offset row is the worst of 30 mismatch samples at each of the four locked corners. The model rows come from the bench model, which fits the channel model to block simulations of the extracted core and the schematic blocks at each corner.

| row | requirement | limit | worst | corner | source | status |
|---|---|---|---|---|---|---|
| zt_high | high range, midband transimpedance | ≥ 54 dBΩ | 55.30 dBΩ | ss_switch_wcs | extracted core | met |
| bw_high | high range, −3 dB bandwidth with the 150 fF photodiode | ≥ 5.0 GHz | 5.237 GHz | ss_switch_bcs | extracted core | met |
| noise_high | high range, input noise averaged 100 MHz to 5 GHz, from .noise | ≤ 35 pA/√Hz | 30.43 pA/√Hz | ss_hot | extracted core | met |
| p1db_low | low range, 1 dB compression input, peak-to-peak | ≥ 1.0 mA | 1.25 mA | ss_switch_bcs | extracted core | met |
| offset | high range, output offset over 0 to 500 µA, worst of 30 samples | ≤ 10 mV | 3.32 mV | ss_hot | extracted core | met |
| eye_high | high range, PRBS7 at 50 µA pp, vertical eye | ≥ 50 % | 75.9 % | ss_hot | extracted core | met |
| power | supply power in either range | ≤ 24 mW | 22.05 mW | tt only | extracted core | met |
| vcm_out | output common mode below vdd | ≤ 0.3 V | 0.249 V | ff_cold_wcs | extracted core | met |
| function_tt | PRBS7 bit errors in both ranges | 0 | 0 | tt only | extracted core | met |
| function | PRBS7 bit errors in both ranges | 0 | 0 | every corner | extracted core | met |
| peaking | peaking of the signal and replica paths in both ranges | ≤ 3 dB | 2.42 dB | ss_hot | extracted core | met |
| loop_pm | DC loop phase margin, both ranges at 0 and 500 µA | ≥ 60° | 76.9° | ff_cold_wcs | extracted core | met |
| startup | settling after a 1 µs supply ramp at 250 µA | ≤ 100 µs | 26.6 µs | ss_cold | extracted core | met |
| trim_zt_high | zt_high over every code that the host may hold (bench trim) | ≥ 54 dBΩ | 55.22 dBΩ | ss_switch_bcs, code 2 | extracted core | met |
| trim_bw_high | bw_high over every code that the host may hold (bench trim) | ≥ 5.0 GHz | 5.237 GHz | ss_switch_bcs, code 3 | extracted core | met |
| core_bw_high | the core alone, photocurrent to the post-amplifier outputs (`signoff/core.toml`, bench core_ac) | ≥ 5.0 GHz | 5.68 GHz | ss_hot | extracted core | met |
| model_bw | model bandwidth against the transistors | ≤ 10 % | 1.43 % | ff_cold_wcs | model | met |
| dr | input dynamic range, model (stretch) | ≥ 28 dB | 32.7 dB | ss_switch_bcs | model | met |

The project's goals, held by `[[goal]]` entries of `signoff/arcrx.toml` on the same run:

| goal | bound | worst | corner | status |
|---|---|---|---|---|
| zt_high at the host's code | ≥ 55.0 dBΩ | 55.30 dBΩ | ss_switch_wcs | met |
| bw_high at the host's code | ≥ 5.5 GHz | 5.237 GHz | ss_switch_bcs | missed, in `signoff/pending` |
| noise_high | ≤ 31.5 pA/√Hz | 30.43 pA/√Hz | ss_hot | met |
| supply rejection (bench psrr, worst out/vdd from 1 MHz to 5 GHz, both ranges, zero photocurrent) | ≤ −12 dB | −15.0 dB | ss_hot | met |

`.ci/run` on a fresh clone of the design ends SIGNOFF OPEN for `signoff/arcrx.toml`, because the goal on bw_high stands in `signoff/pending`, with every row met and its three faults caught, and SIGNOFF PASS for `signoff/core.toml`. It took 53 min 48 s of wall-clock time on this machine, while the datasheet's runs shared it, against the 30 minutes that CI aims at. The eight corners and the larger extracted core (four replica copies with their trim) make each transient bench slower, the compression bench taking about 7 minutes a corner in that run.

The trim moves the worst margins from a single corner pair to the switch points. Before it, zt_high held by 0.33 dB at ff_cold and bw_high by 0.13 % at ss_hot, and ss, 0 °C, 1.08 V with best-case passives read 51.7 dBΩ. Now ss_cold_bcs reads 55.46 dBΩ and 5.67 GHz on code 3, and the worst margins are 1.30 dB and 4.7 % at the switch points (extracted core). The bandwidth goal of 5.5 GHz is missed at ss_switch_bcs and at ss_hot (5.38 GHz). Four attempts on it are recorded in `doc/failures.rst` ("Margin at the host's code"). They show that a third trim bit would buy only about 0.1 GHz, because ss_hot's own gain-bandwidth sets the bound, so the rest must come from a faster input stage.

The four-copy replica cancels ripple on vdd (−15.0 dB or better at every corner, against up to +8.4 dB with the old low-pass) for a tt power of 22.05 mW against 12.1 mW before. Power at the fast corners is higher (34.7 mW at ff_cold, bench prbs of `make datasheet`, extracted core), and the power row is judged at tt only, as the specification gives it.

The crossed corners of `benches/crossed.toml` were rerun with the trim, every bench of `make crossed` by hand with its commands at `-j 4` to `-j 6` (extracted core). At the host's code zt_high is 55.46 dBΩ or more and bw_high 5.13 GHz or more (ss_hot_bcs, code 2), noise_high is 30.38 pA/√Hz or less, psrr_db −14.7 dB or less, p1db_low 1.35 mA or more, eye_high 78.1 % or more with no bit error, vcm_out 0.274 V or less, loop_pm 78.3° or more and startup 20.3 µs or less, so every row holds there, and the goals of zt_high, noise and supply rejection too, while bw_high misses its goal at ss_hot_bcs, ff_hot_lv and sf_hot_lv. The trim bench refused ss_cold_hv, because the host step's operating point there fell back to a transient operating point in ngspice, although the ac bench at that corner gave 59.64 dBΩ and 7.07 GHz on code 2. The table generator refuses a missing figure, so `doc/crossed.rst` still holds the run of the design before the trim, and the ss_cold_hv case stands in `signoff/pending`.

The core layout (`layout/core.tcl`, picture in `doc/core_layout.png`) passes the kit's DRC with no error and matches its schematic in LVS, and `signoff run signoff/core.toml` ends SIGNOFF PASS, with the planted M1 unit slip (`tests/faults/core_m1_finger_swapped.patch`) failing LVS as it must. It covers 19138 µm² (core.area_um2 from that run), 69.1 µm by 277.0 µm, against 7653 µm² before the four-copy replica and the trim. The sign-off extracts capacitance only. With via, contact and wire resistance extracted as well (`make rc` on the redrawn core before its post-amplifier pair went from 20 µm to 24 µm), core_ac gives 4.52 GHz at ss_hot (4.59 GHz at equal transimpedance) and the channel's bw_high 3.98 GHz, below the 5.0 GHz of both rows. `make rc` does not finish, because the channel's ac at ff_cold with resistance stalls in gmin stepping. Both stand in `signoff/pending`.

`make codestep` steps the code to each neighbour in the middle of a PRBS7 record at ss_switch_wcs (extracted core): no bit was lost at any of the three steps, and fcg_out − fcg_ref moved by at most 1.75 mV beyond its signal. That run has no mismatch, so the host still changes the code only while data may be dropped.

The planted faults are the DC loop's integrator inputs swapped (caught by loop_pm), the host's code table walked from the longest code instead of the shortest (caught by zt_high, 51.3 dBΩ at ff_cold on the schematic), one finger of the interdigitated M1 units wired to another path in the core layout (caught by LVS), and the buffer tail drawn at half its width, which the model at ss_cold_bcs catches through its high-range transimpedance (`make model-check` on a patched copy).

`make report` prints device currents and saturation margins from the schematic, because the extracted core has no device names. At ss_cold_bcs on code 3 fcg_out sits at 0.77 V and the post-amplifier tail 65 mV into triode (design review R36), while compression and the offset samples still hold there.

## Use

```
make          # netlists from the schematics and the host step from arcrx/trim.py, then every bench at tt with its figures
make layout   # the core's GDS from layout/core.tcl
make report   # device currents and saturation margins, from the schematic, 30 samples at each corner
make model    # the channel model fitted at each corner (bench model), into build/datasheet/model
make records  # PRBS15 and PRBS31 records through each corner's model, with noise and compression
make datasheet  # every bench and the model at the four corners, the records, then the datasheet's plots and tables
make crossed  # every bench once at the crossed corners of benches/crossed.toml, then doc/crossed.rst
make codestep # the trim code stepped in the middle of a PRBS7 record at ss_switch_wcs, with the bits lost
make rc       # core_ac and the channel's ac with wire, via and contact resistance extracted too (slow)
make model-check  # the model at ss_cold_bcs held to the zt_high and bw_high limits
make plot     # doc/core_layout.png from the GDS
make check    # the Python tests, signoff run on each configuration in signoff/, then signoff/pending
```

The project needs ngspice, xschem, Magic, KLayout's Python module (for the plot), the SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of `signoff/arcrx.limits.toml` and the project's own rows and goals of `signoff/arcrx.toml` over the corners and the mismatch run, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows and parts that are not met or not built yet, with their best figures. `.ci/run` installs what the checks use and runs `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem schematics and symbols: the leaf cells fcg, postamp, buffer, dcloop and bias, and the levels core and arcrx |
| benches | ngspice testbenches, one per bench of the sign-off, the parts that they share, the host step that every bench includes (`host.inc`, generated from `arcrx/trim.py`), the model's block simulations (`model/`), the schematic device report (`report.sp`, `report.toml`), the datasheet's own benches (`response.sp`, `codestep.sp`, `datasheet.toml`) and the crossed corners (`crossed.toml`) |
| arcrx | measurement code (`measure.py`), the figures of each bench (`post.py`), the PRBS source writer (`patterns.py`), the channel model (`model.py`) and its bench (`model_bench.py`), the host's trim table (`trim.py`) and the trim bench (`trim_bench.py`), the resistance-extraction runs (`rc.py`), the long records (`records.py`), the datasheet's generator (`datasheet.py`) and the crossed-corner runs and their table (`crossed.py`) |
| layout | the Magic script that draws the core, the drawing primitives that it sources (`primitives.tcl`), and the script that draws its picture |
| signoff | the sign-off configurations of the channel (`arcrx.toml`) and of the drawn core (`core.toml`), the locked limits and the pending list |
| tests | tests of the measurement code, the model, the records and the datasheet's figures, their inputs in `tests/cases`, and the planted faults in `tests/faults` |
| doc | the datasheet (`datasheet.rst`) with its generated tables and plots, the design review (`design_review.rst`) and the design failures met on the way (`failures.rst`) |
