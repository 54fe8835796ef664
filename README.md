# yellow-ramp

yellow-ramp is a 16-cell waveform-sampling channel in SKY130 for the readout of a large-area
micro-channel-plate photodetector. It samples one end of a 50 ohm anode strip at 2.5 GSa/s into 16
capacitors and converts all 16 at once with a shared ramp and one comparator per cell (a
cell-parallel Wilkinson converter), 8 bits over 0.1 to 0.6 V. At start-up the channel converts a
reference pin through its own cells and trims the ramp current until the reference lands on its target
code, so the ramp slope is calibrated on chip. The input is terminated at the pin, so the far cell sees
the same voltage and bandwidth as the near one.

The circuits are hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po;
the logic is synthesisable SystemVerilog; the readout and sine fitter are Python.

```
          R_TERM 50 ohm to VSS, at the pin
 VIN ──┬──┴──────────── input line (met5, 2.6 ohm) ───────────────────────┐
       │        │cell 0          │cell 1     ...        │cell 15          │ dummy
       │      [TG]─┬─Cs        [TG]─┬─Cs              [TG]─┬─Cs
 VCAL ─┼── [calTG]─┤        [calTG]─┤              [calTG]─┤          calibration gates
       │      comparator      comparator     ...     comparator ◄── RAMP ◄── ramp: PMOS cascode,
       │        │                │                      │                    (30 + TRIM) units, 51 pF,
       │     COMP[0]          COMP[1]               COMP[15]                 reset to VSS, then VRAMP0
       │        └──► logic: cell registers clocked by COMP, Gray count, trim search, readout
 taps ◄── delay line: 16 stages of two current-starved inverters ◄── NOR(latch, hold)
               │ VN, VP                                               latch: kit flip-flop set by TRIGGER
             bias: beta multiplier with start-up, ramp unit current, comparator current, VCTRL replica
```

## Results

All figures below come from one whole `signoff run signoff/yellow_ramp.toml` on 2026-12-20 on
this machine, each from the named bench of that configuration at the named corner, on the schematic
(no block is drawn yet). The run ended **SIGNOFF OPEN**: every row that failed stands in
`signoff/pending`. It took 23.5 minutes of wall time on 8 cores (132 CPU-minutes).

| Row | Figure | Limit | Worst | At | Bench | View |
|---|---|---|---|---|---|---|
| sine_capture_typical | fit residual of the 250 MHz capture | at most 1 LSB rms | 0.59 LSB | tt | channel | schematic |
| sine_capture | fit residual of the 250 MHz capture | at most 2 LSB rms | 0.93 LSB | ss_cold | channel | schematic |
| supply_current | analog channel plus logic | at most 1.95 mA | 0.83 mA (0.45 analog, 0.38 logic) | tt | power | schematic; logic gate-level with per-cell transistor energies |
| far_cell_bandwidth | far cell from 50 ohm | at least 500 MHz | 1668 MHz | ss_hot | bandwidth | schematic (the row asks for extracted) |
| noise | input-referred noise | at most 1.2 mV rms | 0.98 mV | ff_hot | noise | schematic |
| pedestal_spread | share of pedestals within 30 mV of the mean | at least 0.99 | 1.0 (40 runs) | tt, 1.62 V | pedestal | schematic (the row asks for extracted) |
| delay_reach_fast | step at the strongest control | at most 400 ps | 342 ps | ss_hot | delay | schematic |
| delay_reach_slow | step at the weakest control | at least 400 ps | 2045 ps | ff_hot | delay | schematic |
| trim_span_low | slowest trimmed slope against the target | at most 100 % | 92.6 % | ff_cold | ramp | schematic |
| trim_span_high | fastest trimmed slope against the target | at least 100 % | 110.7 % | ss_hot | ramp | schematic |
| bias_startup | reference settled after the supply ramp | at most 1 us | 0.53 us | ss_cold | startup | schematic |
| full_scale_error, inl | model rows | 3 %, 1 LSB | not built | | model | model |
| model_agreement | model against transistors | at most 2 LSB | not built | | agreement | model |
| logic_bench, flow_* | logic bench and flow | 0 failures, slack at least 0, 0 violations | not built | | logic, flow | |

Rows of the project's own configuration, from the same run:

| Row | Figure | Limit | Worst | At | Bench | View |
|---|---|---|---|---|---|---|
| sine_amplitude | fitted amplitude against the sine at the pin | at most 5 % | 3.5 % | ff_cold | channel | schematic |
| sine_offset | fitted offset against the pin baseline | at most 8 LSB | 1.2 LSB | ss_hot | channel | schematic |
| sine_step | fitted step against 400 ps | at most 5 % | 0.45 % | ff_hot | channel | schematic |
| calibration_done | CAL_DONE after start-up | 1 | 1 at every corner | all | channel | schematic |
| ramp_release | ramp at release against VRAMP0, second event | at most 0.5 mV | 0.0004 mV | ff_cold | channel | schematic |
| sine_capture_mismatch | fit residual, three mismatch seeds | at most 1 LSB rms | **1.28 LSB, missed** (0.83 to 1.28) | tt | channel | schematic |

Stretch rows: far-cell bandwidth 1668 MHz against 800 MHz, met; pedestal sigma 5.8 mV against 4 mV,
missed (pedestal bench, tt at 1.62 V, 40 runs, schematic).

Other figures from the same run: aperture spread from 0.1 to 0.6 V 10.9 ps at tt and 7.6 to 20.8 ps
over the corners (bandwidth); near and far DC gain 1.0000 (bandwidth); trim code 14 at tt and 4 to 27
over the corners, VCTRL for a 400 ps step 0.948 to 1.210 V, and the input termination 42.6 to 58.0 ohm
over the corners (channel).

The typical capture, pedestals subtracted, with its fitted sine (`make capture`, channel bench, tt,
schematic):

![250 MHz capture at tt](doc/capture_tt.png)

What is not met or not built yet is in `signoff/pending`: the model and its rows, the logic bench and
flow, the array layout and extraction, the layout, logic and model faults, the sine capture under
mismatch (a fixed-pattern time error of the delay line), the two-point calibration and the
termination's spread.

## Pins

| Pin | Direction | Level | Note |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V, 1.62 to 1.98 V | |
| VIN | analog in | 0.1 to 0.6 V | 50 ohm to VSS at the pin (R_TERM) |
| VCAL | analog in | 0.55 V | calibration reference; 5 pF on chip |
| VRAMP0 | analog in | 0.07 V | ramp start level, low-impedance source |
| VCTRL | analog in | 0.7 V to VDD | delay-line control; about 1.0 V gives 400 ps at tt |
| TRIGGER | digital in | CMOS | rising edge stops the delay line once armed |
| CLK | digital in | 250 MHz | Gray counter and sequencer |
| RST_N | digital in | CMOS | start-up: bias wait, ramp reset, calibration |
| TARGET[7:0] | digital in | 218 for VCAL 0.55 V | code that VCAL must convert to |
| CODE[7:0], CELL[3:0], VALID | digital out | | one cell a clock during readout |
| TRIM[4:0], CAL_DONE, CAL_FAIL | digital out | | calibration result |

In the benches CLK is a digital oscillator that reaches only the logic, which runs in Icarus through
d_cosim; the logic's outputs reach the analog blocks through kit buffers on transistors, with real
edges, and TRIGGER comes from a 50 ohm source with 200 ps edges.

## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make capture` | the main job: the whole channel at tt on transistors, with the logic in Icarus, through start-up calibration, a pedestal capture and a 250 MHz sine; prints the 16 codes and the fit, and writes `doc/capture_tt.png` |
| `make check` | builds the logic, runs the Python and RTL tests, and runs the whole sign-off; this is what CI runs |

`signoff` is a tool that the project needs (it is installed on the build machines, and `signoff help`
describes it). It judges every row of the specification's table over the corners. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which CI prints.

Other tools: ngspice 45 with d_cosim and Icarus Verilog 13, Yosys with read_slang, Python 3.11 with
numpy, scipy, pytest and matplotlib. `.ci/run` installs the Python packages and checks the rest.

## Layout of the project

| Folder | Content |
|---|---|
| circuits/ | one block a file: bias, delay_line, ramp, comparator, sample_cell, array, channel |
| rtl/ | gray_counter, capture, trim_search, sequencer, channel_logic |
| benches/ | ngspice decks and command benches, one for each row |
| yellow_ramp/ | readout and sine fitter (product code) |
| flow/, tools/ | synthesis script and the netlist-to-SPICE generator |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest and the RTL testbench; tests/faults holds planted faults |
| doc/ | design review table, design notes, plots |
