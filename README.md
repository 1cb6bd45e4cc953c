# dally-tia

dally-tia is the photodiode transimpedance front end of a wrist-worn optical heart-rate (PPG) chip, on SKY130. It runs from a 0.6 V analog rail, gives 1 MOhm (high range) or 100 kOhm (low range) of transimpedance with at least 25 kHz of bandwidth, draws under 4 uW while awake at 0.6 V and 27 C and sleeps between LED pulses. A small sequencer on the chip's 1.8 V logic rail wakes it, holds the feedback network in reset while the bias and VCM settle, and raises READY for the ADC.

The amplifier is a two-stage OTA whose input pair is bulk-driven, gate-biased and tail-less, and a body-to-gate interface drives a class-AB output stage. The photodiode cathode (IN) drives the bulk of one input device, and VCM (VDDA/3) the other. The gate node of the PMOS loads (cm) is held by a replica of the first stage, four input units (two with their bodies on IN, two on VCM) into four diode-connected loads, whenever the OTA is enabled. The MOS pseudo-resistors from each drain to cm are still drawn, but at over 100 GOhm they are overridden by the replica, so the loads' local common-mode feedback does not act. The first-stage drains therefore sit at the replica's diode voltage, VDDA less the source-gate voltage of a load, and because d1 also drives the output PMOS the output stage's idle current stays in ratio with the loads at every corner.

```
              VDDL 1.8 V                             VDDA 0.6 V
 EN, RANGE -> tia_wake_seq (RTL) -- ana_en, fb_rst, rng_hi, hold --> tia_ctrl -- pd, en_l, pd_l, rst_l,
 CLK 1 MHz    N[5:0], M[5:0]                                                     hold_l, hi, lo, force_lo --> blocks
              READY <--
 IREF -------> tia_bias -- vbn1 --> tia_ota <-- vcm -- tia_vcm
                                      |  ^
 IN (photodiode) ---------------------+--|--- tia_fb (1M / 100k, 4 pF / 20 pF, Kelvin TGs) --> OUT
                                                                          sampling switch, 2 pF
```

The four-channel version `dally_tia4` puts four channels on one `tia_bias`, one `tia_vcm` and one sequencer, `tia4_seq`, and gives each channel an ambient-light cancellation DAC, `tia_alc`, that sources into IN the room light that its photodiode sinks. The host reads each channel with the LED off, writes a 6-bit code (33.3 nA per LSB), and reads every pulse twice in the same wake, LED off and on, so that the ambient the code leaves and the DAC's own error cancel in the difference. The datasheet's section on the four-channel version has its ports, registers and an application note.

```
 EN, RANGE, CH_EN[3:0], ALC0..3[5:0] -> tia4_seq (tia_wake_seq inside) -- ana_en[3:0], fb_rst, rng_hi, hold, codes
 IREF -> tia_bias -- vbn1 --> 4 x { tia_disable, tia_ctrl, tia_ota, tia_fb, tia_alc } <-- vcm -- tia_vcm
 ana_en[3:0] -> tia_any -> shared tia_ctrl: bias and VCM on while any channel is on
```

## Results

Every figure below comes from `signoff run signoff/tia.toml`, `signoff run signoff/ota.toml` and `signoff run signoff/tia4.toml`, the runs that CI makes, in ngspice at the five corners: tt (0.6 V, 27 C), slow_cold (ss, 0.55 V, 0 C, res and cap high), fast_hot (ff, 0.65 V, 70 C, res and cap low), sf_cold (sf, 0.55 V, 0 C) and fs_hot (fs, 0.55 V, 70 C). The front end is simulated with the OTA extracted from its layout (Magic, with wiring capacitance and the wells' junctions) and the other four leaves from their xschem netlists with estimated wire loads. Rows with mismatch samples give the spread of every sample at every corner named. The model rows compare the behavioural model's 1% wake time, its noise of one sample and its low-range bandwidth with the whole front end at each corner, and the sequencer's rows come from its RTL in Icarus Verilog and from the OpenROAD flow, with no analog corner. The rows named in the specification come first, then the project's own. The rows of the four-channel version, from `signoff run signoff/tia4.toml`, follow with the prefix tia4, each the worst of the four channels.

<!-- results table: written by doc/tables.py from the last sign-off runs -->

| Row | Limit | Unit | Worst | Corner | Over the corners | Source |
|---|---|---|---|---|---|---|
| bandwidth_hi | at least 25 | kHz | 38.67 | slow_cold | 38.67 to 57.92 | whole front end, extracted OTA |
| phase_margin_hi | at least 50 | deg | 66.95 | sf_cold | 66.95 to 71.9 | whole front end, extracted OTA |
| phase_margin_lo | at least 50 | deg | 62.65 | sf_cold | 62.65 to 72.23 | whole front end, extracted OTA |
| wake_hi | at most 60 | us | 44.2 | slow_cold | 37.61 to 44.2 | whole front end, extracted OTA |
| wake_lo | at most 60 | us | 20.12 | slow_cold | 15.45 to 20.12 | whole front end, extracted OTA |
| noise_hi | at most 0.2 | nA rms | 0.09776 | fs_hot | 0.07978 to 0.09776 | whole front end, extracted OTA |
| range_ratio | 9.7 to 10.3 |  | 10.24 | fs_hot | 10.04 to 10.24 | whole front end, extracted OTA |
| power_on | at most 4 | uW | 3.508 | tt | 3.508 | whole front end, extracted OTA |
| power_down | at most 50 | nA | 0.4463 | sf_cold | 0.09331 to 0.4463 | whole front end, extracted OTA |
| function_typical | 0.98 to 1.02 | MOhm | 0.998 | tt | 0.998 | whole front end, extracted OTA |
| function | 0.8 to 1.2 | MOhm | 0.8778 | fast_hot | 0.8778 to 1.111 | whole front end, extracted OTA |
| model_wake_hi | at most 15 | % | 1.377 | sf_cold | 0.1373 to 1.377 | model against the whole front end, extracted OTA |
| model_wake_lo | at most 15 | % | 8.72 | sf_cold | 0.5173 to 8.72 | model against the whole front end, extracted OTA |
| sequencer_bench | at most 0 |  | 0 | tt | 0 | sequencer RTL |
| sequencer_bench_checks | at least 1000 |  | 1.559e+05 | tt | 1.559e+05 | sequencer RTL |
| sequencer_reset | at most 0 |  | 0 | tt | 0 | sequencer RTL |
| flow_setup_slack | at least 0 | ns | 796.8 | tt | 796.8 | sequencer, routed by OpenROAD |
| flow_hold_slack | at least 0 | ns | 0.11 | tt | 0.11 | sequencer, routed by OpenROAD |
| flow_route | at most 0 |  | 0 | tt | 0 | sequencer, routed by OpenROAD |
| offset (stretch) | at most 15 | mV | 8.728 | tt | -7.344 to 8.728 | whole front end, extracted OTA |
| thd_hi (stretch) | at most -46 | dB | -72.69 | tt | -72.69 | whole front end, extracted OTA |
| reset_capture_hi | -2 to 2 | mV | 1.652 | slow_cold | 0.6856 to 1.652 | whole front end, extracted OTA |
| reset_capture_lo | -2 to 2 | mV | -1.38 | sf_cold | -1.38 to 0.1956 | whole front end, extracted OTA |
| reset_loop | at least 45 | deg | 68.25 | sf_cold | 68.25 to 76.26 | whole front end, extracted OTA |
| reset_capture_hi_mismatch | -2 to 2 | mV | -5.348 | slow_cold | -5.348 to 5.284 | whole front end, extracted OTA |
| reset_shift_hi_mismatch | -2 to 2 | mV | -0.9795 | slow_cold | -0.9795 to -0.6619 | whole front end, extracted OTA |
| sample_noise_hi | at most 500 | uV rms | 435.9 | fast_hot | 299 to 435.9 | whole front end, extracted OTA |
| model_sample_noise | at most 15 | % | 7.566 | fast_hot | 4.604 to 7.566 | model against the whole front end, extracted OTA |
| model_bandwidth_lo | at most 10 | % | 6.533 | sf_cold | 0.1141 to 6.533 | model against the whole front end, extracted OTA |
| wake_out_floor_hi | at least -50 | mV | -1.806 | slow_cold | -1.806 to -0.9281 | whole front end, extracted OTA |
| wake_out_floor_lo | at least -50 | mV | -9.787 | slow_cold | -9.787 to -0.287 | whole front end, extracted OTA |
| wake_in_floor_hi | at least -50 | mV | -12.27 | slow_cold | -12.27 to -8.881 | whole front end, extracted OTA |
| wake_in_floor_lo | at least -150 | mV | -121.4 | slow_cold | -121.4 to -88.31 | whole front end, extracted OTA |
| ready_settled_hi | -1 to 1 | % | -0.06824 | fs_hot | -0.06824 to 0.003845 | whole front end, extracted OTA |
| ready_settled_lo | -1 to 1 | % | 0 | tt | 0 | whole front end, extracted OTA |
| wake_full_hi_bottom | at most 60 | us | 52.34 | slow_cold | 40 to 52.34 | whole front end, extracted OTA |
| ready_full_hi_bottom | -1 to 1 | % | 0.283 | slow_cold | -0.2425 to 0.283 | whole front end, extracted OTA |
| wake_full_hi_top | at most 60 | us | 56.53 | slow_cold | 44 to 56.53 | whole front end, extracted OTA |
| ready_full_hi_top | -1 to 1 | % | -0.1709 | sf_cold | -0.1709 to 0.02428 | whole front end, extracted OTA |
| wake_full_lo_bottom | at most 60 | us | 25.76 | slow_cold | 15.92 to 25.76 | whole front end, extracted OTA |
| ready_full_lo_bottom | -1 to 1 | % | 0 | tt | 0 to 0 | whole front end, extracted OTA |
| wake_full_lo_top | at most 60 | us | 25.75 | slow_cold | 15.92 to 25.75 | whole front end, extracted OTA |
| ready_full_lo_top | -1 to 1 | % | 0 | tt | 0 to 0 | whole front end, extracted OTA |
| wake_full_hi_bottom_own_temp | at most 60 | us | 48.15 | slow_cold | 43.33 to 48.15 | whole front end, extracted OTA |
| ready_full_hi_bottom_own_temp | -1 to 1 | % | -0.1283 | sf_cold | -0.1283 to -0.02725 | whole front end, extracted OTA |
| wake_full_hi_top_own_temp | at most 60 | us | 52.21 | slow_cold | 47.32 to 52.21 | whole front end, extracted OTA |
| ready_full_hi_top_own_temp | -1 to 1 | % | -0.07442 | slow_cold | -0.07442 to -0.0269 | whole front end, extracted OTA |
| wake_full_hi_top_mismatch | at most 60 | us | 57.68 | slow_cold | 55.73 to 57.68 | whole front end, extracted OTA |
| op_pair_headroom | at least 4 | kT/q | 4.351 | sf_cold | 4.351 to 15.65 | whole front end, extracted OTA |
| op_load_headroom | at least 4 | kT/q | 4.311 | fs_hot | 4.311 to 18.82 | whole front end, extracted OTA |
| op_dc_pair_headroom | at least 4 | kT/q | 4.351 | sf_cold | 4.351 to 15.65 | whole front end, extracted OTA |
| op_dc_load_headroom | at least 4 | kT/q | 4.311 | fs_hot | 4.311 to 18.82 | whole front end, extracted OTA |
| op_cm | -10 to 10 | mV | 5.551 | fast_hot | -2.213 to 5.551 | whole front end, extracted OTA |
| op_drift | at most 1 | mV | 0 | slow_cold | 0 to 0 | whole front end, extracted OTA |
| sweep_linearity_hi | at most 1 | % | 0.05988 | fs_hot | 0.002502 to 0.05988 | whole front end, extracted OTA |
| sweep_linearity_lo | at most 1 | % | 0.1751 | fs_hot | 0.01236 to 0.1751 | whole front end, extracted OTA |
| sweep_overload_hi | at least 0 | mV | 0.1044 | fast_hot | 0.1044 to 0.2267 | whole front end, extracted OTA |
| sweep_overload_lo | at least 0 | mV | 0.1034 | fast_hot | 0.1034 to 0.1299 | whole front end, extracted OTA |
| sweep_monotonic_hi | at most 1 | mV | 0.2489 | sf_cold | 0 to 0.2489 | whole front end, extracted OTA |
| sweep_monotonic_lo | at most 1 | mV | 7.643 | sf_cold | 0.01015 to 7.643 | whole front end, extracted OTA |
| device_voltage | at most 1.95 | V | 1.95 | fast_hot | 1.6 to 1.95 | whole front end, extracted OTA |
| device_voltage_wake_hi | at most 1.95 | V | 1.959 | fast_hot | 1.609 to 1.959 | whole front end, extracted OTA |
| device_voltage_wake_lo | at most 1.95 | V | 1.964 | fast_hot | 1.61 to 1.964 | whole front end, extracted OTA |
| ota_gain | at least 45 | dB | 48.07 | fs_hot | 48.07 to 58.19 | extracted OTA alone |
| ota_ugf | at least 150 | kHz | 161.5 | slow_cold | 161.5 to 277.9 | extracted OTA alone |
| tia4 wake_hi | at most 60 | us | 53.37 | sf_cold | 34.86 to 53.37 | four channels, extracted OTA |
| tia4 wake_lo | at most 60 | us | 31.5 | slow_cold | 19.04 to 31.5 | four channels, extracted OTA |
| tia4 power_on | at most 4 | uW | 3.106 | tt | 3.106 | four channels, extracted OTA |
| tia4 power_down | at most 50 | nA | 208.1 | fs_hot | 3.671 to 208.1 | four channels, extracted OTA |
| tia4 function_typical | 0.98 to 1.02 | MOhm | 0.9794 | tt | 0.9794 | four channels, extracted OTA |
| tia4 function | 0.8 to 1.2 | MOhm | -0.00199 | sf_cold | -0.00199 to 1.008 | four channels, extracted OTA |
| tia4 sequencer_bench | at most 0 |  | 0 | tt | 0 | four-channel sequencer RTL |
| tia4 sequencer_bench_checks | at least 1000 |  | 9.5e+05 | tt | 9.5e+05 | four-channel sequencer RTL |
| tia4 sequencer_reset | at most 0 |  | 0 | tt | 0 | four-channel sequencer RTL |
| tia4 flow_setup_slack | at least 0 | ns | 796.6 | tt | 796.6 | four-channel sequencer, routed by OpenROAD |
| tia4 flow_hold_slack | at least 0 | ns | 0.1 | tt | 0.1 | four-channel sequencer, routed by OpenROAD |
| tia4 flow_route | at most 0 |  | 0 | tt | 0 | four-channel sequencer, routed by OpenROAD |
| tia4 crosstalk | at most -60 | dB | -55.06 | slow_cold | -64.34 to -55.06 | four channels, extracted OTA |
| tia4 channel_off_clamped | at most 10 | mV | -0.1903 | fast_hot | -7.818 to -0.1903 | four channels, extracted OTA |
| tia4 channel_off_floor | at least -50 | mV | -8.137 | slow_cold | -8.137 to -0.212 | four channels, extracted OTA |
| tia4 channels_function | 0.8 to 1.2 | MOhm | -0.002756 | sf_cold | -0.002756 to 1.114 | four channels, extracted OTA |
| tia4 channels_power | at most 0.8 |  | 0.7716 | fs_hot | 0.7181 to 0.7716 | four channels, extracted OTA |
| tia4 device_voltage_channels | at most 1.95 | V | 1.95 | fast_hot | 1.6 to 1.95 | four channels, extracted OTA |
| tia4 device_voltage_sleep | at most 1.95 | V | 1.95 | fast_hot | 1.6 to 1.95 | four channels, extracted OTA |
| tia4 alc_full_scale | -10 to 10 | % | 29.95 | fs_hot | -15.33 to 29.95 | DAC with tia_bias, schematic |
| tia4 alc_monotonic | at least 0.01 | LSB | 0.8012 | slow_cold | 0.8012 to 0.9902 | DAC with tia_bias, schematic |
| tia4 alc_dnl | at most 0.5 | LSB | 0.217 | slow_cold | 0.04643 to 0.217 | DAC with tia_bias, schematic |

<!-- end of results table -->

Every MOSFET stays within the kit's 1.95 V rating in every operating point of sleep and of both awake ranges, dark and at full scale, at every corner (`device_voltage`). Over a full-scale wake, averaged over 2 ns, logic edges lift a VDDL node up to 14 mV above the rail at fast_hot and fs_hot (the worst 2 ns averages read 1.959 and 1.964 V), where VDDL is 1.95 V itself, so the two wake rows of the device voltage are out of reach there and stand on the pending list with three recorded attempts.

Two more rows are not met. The reset capture under mismatch is the OTA's own input offset, which the design does not trim. The low range cannot stay strictly monotonic up to twice full scale, because OUT would have to rise above VDDA there, and the saturated output then falls by the photocurrent times the resistance of the output path. Every reading above full scale still stays at or above the full-scale reading (`sweep_overload_lo`). Both are on the pending list with their best figures and reasons, and `doc/failures.rst` keeps the attempts. The model's 1% wake time in the high range, which read 15.3% early at slow_cold with the OTA as first signed off, now agrees within 1.4% at every corner. The four-channel version with its ambient-light DAC is built, but its sign-off run leaves several rows unmet: the high range at the cold corners, its power-down current at fast_hot and fs_hot, the DAC's full scale under mismatch and the crosstalk at the cold corners. Its .ac, loop and noise benches stop in ngspice, so bandwidth_hi, phase_margin_hi, noise_hi and, at fast_hot, phase_margin_lo have no figure in the table. All of them stand on the pending list with their figures.

## Layout of the OTA

`tia_ota` is drawn by `layout/tia_ota.tcl`, a Magic script that places the kit's own device generators and wires them by hand on metal 1 to 3. The input units sit in one deep n-well in two rows in the columns D A B B A D, each column in its own p-well. The lower row is the input pair and the upper row the replica's four input units, so the pair and the replica share one centroid and each input has two equal p-wells. The four PMOS loads sit in two n-wells by body net, D 1A 2B | 2A 1B D, and the replica's four loads two by two in their own n-well beside the deep n-well. It measures 14,627 um2 (`tia_ota.area_um2`). DRC in KLayout and Magic is clean and netgen LVS matches the schematic.

![OTA layout](doc/img/ota_layout.png)

The PNG is made from the GDS by `$PYTHON_EXE layout/plot.py build/layout/tia_ota.gds doc/img/ota_layout.png`.

## Model, sequencer and schematics

The Python model (`tia/model.py`) carries each range's DC transimpedance, closed-loop response (with the OTA's output impedance), input noise density, output offset and wake transient. The `model` bench fits it at every corner from block runs of the OTA, the feedback network, the bias and VCM, made through the sign-off netlists with the extracted OTA, and compares its 1% wake time with a whole-circuit wake in each range. It also compares the noise that one sample holds on the next stage's 2 pF (the input noise through the closed loop over the whole band, plus kT/C) with a wide-band `.noise` run of the whole front end on that capacitor. ngspice has no periodic noise analysis, so that figure is an estimate from `.noise` with the sampling switch closed. `make model` fits the model at one corner and `make ppg` plays a 10 s wrist PPG record through it with 100 Hz LED pulses at 4% duty, sampled at READY. The record carries 1 uA of room light, which the channel's DAC cancels, and reads each wake twice (LED off, then on). At tt with the extracted OTA (`make model OTA=extracted && make ppg`) the model recovers the 72 bpm pulse as 72.1 bpm from the difference of the two reads, with a pulse signal-to-noise ratio of -0.5 dB per sample and 8.8 dB in 0.5 to 5 Hz of the 100 Hz samples.

The wake sequencer `tia_wake_seq` holds reset for max(N, 20) cycles and raises READY max(M, 34) cycles after release. The datasheet's window (N from 20 to 24, M from 34 to 38) comes from wakes at full scale at 70 C, which rows of the project's own hold at both ends of the window in each range. The sequencer has a self-checking testbench against a cycle model of its own (`rtl/tb`, 155,886 comparisons in Icarus Verilog), a reset test that counts unknown outputs, and one script (`flow/run.sh`) that takes it through the stock OpenROAD flow for sky130hd, timed at the slow and fast corners with a 5% derate. It closes with 797 ns of setup slack, 0.11 ns of hold slack and no routing violation, in 1,478 um2 of cells.

The bias, VCM, control and OTA leaves are drawn xschem schematics. The feedback network's regular array of resistor and capacitor units is typed out by `xschem/gen/tia_fb.py`, committed beside its output. `make schematic-compare REF=<commit>` shows device by device, and with netgen, that the leaves of two commits give the same circuit.

## Sign-off

The project needs the `signoff` command, which is installed on the machines that build it (`signoff help`). It runs every bench of a configuration at each corner, with the fixed-seed mismatch samples, and holds each figure to the specification's limits in `signoff/tia.limits.toml` and `signoff/ota.limits.toml`, equal copies of the locked files. `signoff/ota.toml` judges the drawn OTA alone (DRC, LVS, extraction and its open-loop rows) and `signoff/tia.toml` the whole front end with that extraction in it. `signoff/tia4.toml` judges the four-channel version against `signoff/tia4.limits.toml` with the same extraction: its locked rows for the worst of the four channels, the DAC's rows, crosstalk, a disabled channel, and its sequencer's bench, reset test and flow. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. Today the OTA ends SIGNOFF PASS, and the front end and the four-channel version SIGNOFF OPEN, with only the rows on the pending list open, which CI prints. The four-channel version misses rows of its high range at the cold corners and its crosstalk row there, as the pending list says. Each run also applies its planted faults to a copy of the project (patches in `tests/cases/faults/`, each a slip a designer could make) and requires a row or check to catch them: the replica's current switch gated from the reset line, the high range's Cf units each carrying the unit count, the sequencer's READY floor tested on N, an OTA load on the wrong well in the layout, and the four-channel sequencer latching its codes while awake.

## Set-up and use

On a fresh machine of the project's kind (ngspice, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff` installed), two commands do the work:

```
.ci/run      # installs the packages, builds everything from source, runs the tests and both sign-offs
make test    # the tests alone (pytest on the measurement code, the model and the flow report reader)
```

On a clean clone with an empty HOME and the packages already installed, `.ci/run` took 3,056 s of wall time on an 8-core machine, with the four-channel configuration the largest part. Its DAC bench sweeps the code over 150 mismatch samples, and with the fixture's limit of 5000 Newton iterations at an operating point its slow points take longest. The replica fault reruns the operating-point row, which carries 30 mismatch samples at every corner.

The user targets run the whole front end at any process corner (tt, ss, ff, sf, fs), temperature from 0 to 70 C and supply from 0.55 to 0.65 V (`VDD=`, default 0.6, and `VDD_LOGIC=`, default 1.8):

```
make tia CORNER=ss TEMP=0 RANGE=hi    # bandwidth, phase margin and noise of one range
make wake CORNER=ff TEMP=70           # EN steps with light present, both ranges, sequencer in d_cosim
make ota-layout                       # draws the OTA, signs it off and extracts it
make tia OTA=extracted CORNER=sf TEMP=0 VDD=0.55   # the same runs with the extracted OTA
make hold CORNER=sf TEMP=0 VDD=0.55 VDD_LOGIC=1.6  # EN held high for 100 s (about a second)
make crossings                        # block benches at the corner crossings, into doc/crossings.rst
make model CORNER=ss TEMP=0 VDD=0.55  # fit the model at one corner into build/model/params.json
make ppg                              # a 10 s PPG record through the fitted model, into build/ppg/ppg.png
make seq-bench                        # the sequencer's self-checking testbench in Icarus Verilog
make seq-reset                        # its reset test
make flow                             # the sequencer through OpenROAD-flow-scripts, into build/flow
make seq4-bench seq4-reset flow4      # the same for the four-channel sequencer
make plot-dac                         # the DAC's transfer and DNL at the five corners, into doc/img/dac.png
make schematic-compare REF=39ee0f3    # the leaf netlists of a commit against the working tree
make schematic-png                    # the OTA sheet for the datasheet (needs xvfb-run)
make plots                            # the datasheet plots, at the five corners with the extracted OTA
```

`make tia` and `make wake` take the OTA from its schematic unless `OTA=extracted` is given after `make ota-layout`. The schematic OTA has no model of its input wells' junctions to the deep n-well, which only the extraction carries (64 fF on each input). `make netlist` writes the leaf netlists from xschem into `build/netlist`, and `make cosim` builds the sequencer's d_cosim library through Verilator. `make model` takes the same `CORNER`, `TEMP`, `VDD`, `VDD_LOGIC` and `OTA` as `make tia` and rejects a bad one, and `make ppg` needs a `make model` first. After a sign-off run, `python3 doc/tables.py` rewrites the results table above and the datasheet's tables (`doc/results.rst`, `doc/electrical.rst`, `doc/model.rst`).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells `tia_bias`, `tia_ota`, `tia_fb`, `tia_vcm`, `tia_ctrl`, and for the four-channel version `tia_alc`, `tia_any` and `tia_disable`, with symbols, drawn in xschem except `tia_fb`, whose resistor and capacitor array `xschem/gen/tia_fb.py` (with its helper `sch.py`) types out |
| `spice/` | the hand-written levels above the leaves, `dally_tia.spice` and `dally_tia4.spice` |
| `layout/` | the Magic script that draws `tia_ota`, and the script that plots it |
| `rtl/` | the wake sequencer and the four-channel sequencer `tia4_seq` in SystemVerilog, their d_cosim wrappers and build script; `rtl/tb/` their testbenches and reset tests |
| `flow/` | both sequencers' OpenROAD-flow-scripts configurations, constraints, run script and report reader |
| `benches/` | the sign-off benches (plain ngspice decks); `benches/blocks/` holds the block benches, `benches/model/` the model's block runs and `benches/long/` the 100 s hold |
| `tia/` | the measurement code (`measure.py`), the post scripts that signoff calls, `rundeck` for runs outside signoff, the model, its fit, bench and PPG record |
| `tools/` | the corner-crossing runner and its cases and criteria, and the netlist comparison |
| `tests/` | pytest tests of the measurement code, the model and the flow report reader, with their inputs and the planted faults in `tests/cases/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure log, crossing table, records of attempts, plots |

Python packages come from `requirements.txt` (numpy, scipy, matplotlib, pytest).
