# dally-tia

dally-tia is the photodiode transimpedance front end of a wrist-worn optical heart-rate (PPG) chip, on SKY130. It runs from a 0.6 V analog rail, gives 1 MOhm (high range) or 100 kOhm (low range) of transimpedance with at least 25 kHz of bandwidth, draws under 4 uW while awake and sleeps between LED pulses. A small sequencer on the chip's 1.8 V logic rail wakes it, holds the feedback network in reset while the bias and VCM settle, and raises READY for the ADC.

The amplifier is a two-stage OTA whose input pair is bulk-driven, gate-biased and tail-less. Its loads carry local common-mode feedback through MOS pseudo-resistors, and a body-to-gate interface drives a class-AB output stage. The photodiode cathode (IN) drives the bulk of one input device, and VCM (VDDA/3) the other.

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

## Results

Every figure below comes from the schematic netlists (leaf cells from xschem with junction areas and estimated wire loads), simulated in ngspice by `signoff run signoff/tia.toml`, the run that CI makes. The worst corner is given with the range over the three corners: tt (0.6 V, 27 C), slow_cold (ss, 0.55 V, 0 C, res and cap high) and fast_hot (ff, 0.65 V, 70 C, res and cap low). No layout has been drawn yet.

| Row | Limit | Worst | Corner | Range over corners |
|---|---|---|---|---|
| bandwidth, high range | at least 25 kHz | 41.0 kHz | slow_cold | 41.0 to 63.2 kHz |
| phase margin, high range | at least 50 deg | 68.6 deg | slow_cold | 68.6 to 71.0 deg |
| phase margin, low range | at least 50 deg | 61.9 deg | slow_cold | 61.9 to 74.5 deg |
| wake-up to 1%, high range | at most 60 us | 35.8 us | slow_cold | 30.6 to 35.8 us |
| wake-up to 1%, low range | at most 60 us | 20.4 us | slow_cold | 13.9 to 20.4 us |
| input noise, high range, 10 Hz to 25 kHz | at most 0.2 nA rms | 0.081 nA | fast_hot | 0.070 to 0.081 nA |
| range ratio, 30 mismatch samples | 9.7 to 10.3 | 10.13 | tt | 10.06 to 10.13 |
| enabled power, low range at 1 uA | at most 4 uW | 3.29 uW | tt | |
| power-down current at 70 C | at most 50 nA | 0.36 nA | fast_hot | 0.11 to 0.36 nA |
| transimpedance read after READY | 0.98 to 1.02 MOhm at tt | 0.995 MOhm | tt | 0.873 to 1.107 MOhm |
| offset, 3 sigma of 30 samples (stretch) | at most 15 mV | 10.0 mV | tt | |
| THD at 150 mV peak, 1 kHz (stretch) | at most -46 dB | -64.3 dB | tt | |

The datasheet (`doc/datasheet.rst`) has the rest, with the plots. Rows that are not built yet (the Python model, the sequencer's RTL bench and flow, the OTA layout, the planted faults) stand in `signoff/pending` with their reasons, as does one measured miss of the project's own (the reset capture under mismatch).

## Sign-off

The project needs the `signoff` command, which is installed on the machines that build it (`signoff help`). It runs every bench of `signoff/tia.toml` at each corner, with the fixed-seed mismatch samples, and holds each figure to the specification's limits in `signoff/tia.limits.toml`, an equal copy of the locked file. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today the verdict is SIGNOFF OPEN: every row that was measured passes except the one listed miss, and the rows of the parts still to come are open on the pending list, which CI prints.

## Set-up and use

On a fresh machine of the project's kind (ngspice, xschem, Verilator, the SKY130 PDK under `$PDK_ROOT` and `signoff` installed), two commands do the work:

```
.ci/run      # installs the packages, builds everything from source, runs the tests and signoff
make test    # the tests alone (pytest on the measurement code)
```

`.ci/run` took 39 to 42 s of wall time on 8 cores on a clean clone, with the packages already cached.

The user targets run the whole front end at any process corner (tt, ss, ff, sf, fs), temperature from 0 to 70 C and supply from 0.55 to 0.65 V (`VDD=`, default 0.6, and `VDD_LOGIC=`, default 1.8):

```
make tia CORNER=ss TEMP=0 RANGE=hi    # bandwidth, phase margin and noise of one range
make wake CORNER=ff TEMP=70           # EN steps with light present, both ranges, sequencer in d_cosim
make plots                            # the datasheet plots, from tt runs
```

`make netlist` writes the leaf netlists from xschem into `build/netlist`, and `make cosim` builds the sequencer's d_cosim library through Verilator. `make ota-layout`, `make model` and `make ppg` are not built yet and say so.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells `tia_bias`, `tia_ota`, `tia_fb`, `tia_vcm`, `tia_ctrl` with symbols; `xschem/gen/` holds the scripts that type them out |
| `spice/dally_tia.spice` | the hand-written level above the leaves |
| `rtl/` | the wake sequencer in SystemVerilog, its d_cosim wrapper and build script |
| `benches/` | the sign-off benches (plain ngspice decks); `benches/blocks/` holds the block benches |
| `tia/` | the measurement code (`measure.py`), the post scripts that signoff calls, and `rundeck` for runs outside signoff |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure log, plots |

Python packages come from `requirements.txt` (numpy, scipy, matplotlib, pytest).
