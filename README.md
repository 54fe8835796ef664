# yellow-ramp

yellow-ramp is a 16-cell waveform-sampling channel in SKY130 for the readout of a large-area
micro-channel-plate photodetector. It samples one end of a 50 ohm anode strip at 2.5 GSa/s into 16
capacitors and converts all 16 at once with a shared ramp and one comparator per cell (a
cell-parallel Wilkinson converter), 8 bits over 0.1 to 0.6 V. At start-up the channel converts two
reference levels, VCAL and VCAL/4 from an on-chip divider, through its own cells and trims the ramp
current by binary search until the code difference of the two lands on its target, so the conversion
gain is calibrated on chip and offsets common to all cells leave it alone. The input is terminated at
the pin, so the far cell sees the same voltage and bandwidth as the near one.

The circuits are hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po;
the logic is synthesisable SystemVerilog, with a real-number SystemVerilog model of the analog blocks
around it; the readout and sine fitter are Python.

```
          R_TERM 50 ohm to VSS, at the pin
 VIN ──┬──┴──────────── input line (met5, 2.6 ohm) ───────────────────────┐
       │        │cell 0          │cell 1     ...        │cell 15          │ dummy
       │      [TG]─┬─Cs        [TG]─┬─Cs              [TG]─┬─Cs
 bus ──┼── [calTG]─┤        [calTG]─┤              [calTG]─┤          calibration gates ◄── reference: VCAL or VCAL/4
       │      comparator      comparator     ...     comparator ◄── RAMP ◄── ramp: PMOS cascode,
       │        │                │                      │                    (30 + TRIM) units, 51 pF,
       │     COMP[0]          COMP[1]               COMP[15]                 reset to VSS, then VRAMP0
       │        └──► logic: cell registers clocked by COMP, Gray count, trim search, readout
 taps ◄── delay line: 16 stages of two current-starved inverters ◄── NOR(latch, hold)
               │ VN, VP                                               latch: kit flip-flop set by TRIGGER
             bias: beta multiplier with start-up, ramp unit current, comparator current, VCTRL replica
```

## Results

All figures below come from one run of `.ci/run` on a clean clone on 2026-12-21 on this machine (the
three configurations at once, ten simulation runs at a time). Each figure is from the named bench at the
named corner. **View**: *extracted* is the array drawn in Magic and extracted (capacitance only in the
channel's configurations, with resistance in the array's), with the bias, delay line and ramp as
schematics; *schematic* is a bench with no drawn block. signoff labels a bench that holds any schematic
block "on the schematic". The channel's configuration ended **SIGNOFF OPEN** (every row that failed
stands in `signoff/pending`), the array's and the mismatch configuration **SIGNOFF PASS**.

| Row | Figure | Limit | Worst | At | Bench | View |
|---|---|---|---|---|---|---|
| sine_capture_typical | fit residual of the 250 MHz capture | at most 1 LSB rms | 0.52 LSB | tt | channel | extracted |
| sine_capture | fit residual of the 250 MHz capture | at most 2 LSB rms | 1.07 LSB | ss_hot | channel | extracted |
| supply_current | analog channel plus logic | at most 1.95 mA | 0.81 mA (0.43 analog, 0.38 logic) | tt | power | extracted; logic gate-level with per-cell transistor energies |
| far_cell_bandwidth | far cell from 50 ohm, worst of 0.1, 0.35, 0.6 V | at least 500 MHz | 1224 MHz | ss_hot | bandwidth | extracted, capacitance only |
| noise | input-referred noise, 64-event pedestal table | at most 1.2 mV rms | 0.87 mV | ss_hot | noise | extracted array, schematic bias and ramp |
| pedestal_spread | share of pedestals within 30 mV of the mean | at least 0.99 | 1.0 (40 seeds) | tt, 1.62 V | pedestal | extracted |
| delay_reach_fast | step at the strongest control | at most 400 ps | 389 ps | ss_hot | delay | schematic |
| delay_reach_slow | step at the weakest control | at least 400 ps | 2527 ps | ff_hot | delay | schematic |
| trim_span_low | slowest trimmed slope against the target | at most 100 % | 92.6 % | ff_cold | ramp | schematic |
| trim_span_high | fastest trimmed slope against the target | at least 100 % | 110.7 % | ss_hot | ramp | schematic |
| bias_startup | reference settled after the supply ramp | at most 1 us | 0.53 us | ss_cold | startup | schematic |
| full_scale_error, inl | model rows | 3 %, 1 LSB | not built | | model | model |
| model_agreement | model against transistors | at most 2 LSB | not built | | agreement | model |
| logic_bench, flow_* | logic bench and flow | 0 failures, slack at least 0, 0 violations | not built | | logic, flow | |

Rows of the project's own configurations, from the same run (the capture under mismatch from `signoff/channel_mismatch.toml`):

| Row | Figure | Limit | Worst | At | Bench | View |
|---|---|---|---|---|---|---|
| sine_amplitude | fitted amplitude against the sine at the pin | at most 5 % | 4.62 % | ff_cold | channel | extracted |
| sine_offset | fitted offset against the pin baseline | at most 8 LSB | 5.4 LSB | ff_hot | channel | extracted |
| sine_step | fitted step against 400 ps | at most 5 % | 0.91 % | ss_hot | channel | extracted |
| calibration_done | CAL_DONE after start-up | 1 | 1 at every corner | all | channel | extracted |
| ramp_release | ramp at release against VRAMP0, second event | at most 0.5 mV | 0.0002 mV | ff_cold | channel | extracted |
| sine_capture_mismatch | fit residual, three mismatch seeds, with the time-base calibration | at most 1 LSB rms | 0.80 LSB (0.69 to 0.80) | tt | channel | extracted |
| far_cell_bandwidth (array) | far cell from 50 ohm, worst of three levels | at least 500 MHz | 1168 MHz | ss_hot | bandwidth | extracted with resistance |
| far_cell_dc_gain (array) | far cell's held level at 0.6 V against the near cell's | at most 0.18 % | 8e-8 % | ss_hot | bandwidth | extracted with resistance |

The array's configuration also found zero DRC errors (Magic and KLayout decks), an LVS match (Netgen),
and its planted fault (R_TERM drawn at the far end of the line) caught by `far_cell_dc_gain`.

Stretch rows: far-cell bandwidth 1224 MHz against 800 MHz, met; pedestal sigma 5.65 mV against 4 mV,
missed (pedestal bench, tt at 1.62 V, mean of 40 seeds: comparator part 5.03 mV, switch part 0.78 mV).

Other figures from the same run: under mismatch the taps scatter by 11.0 to 20.5 ps rms and the
sampling instants by 12.0 to 21.0 ps rms (three seeds, tt), and the time base found them to within 2.4
to 3.0 ps; without the correction the residual was 1.18 to 1.99 LSB. Without mismatch the instants
scatter by 0.55 to 0.74 ps. Trim code 15 at tt and 4 to 27 over the corners; VCTRL for a 400 ps step 1.00
to 1.54 V; input termination 42.6 to 58.0 ohm over the corners (channel).

**Run time.** The whole of `.ci/run` (install, build, tests and the three configurations) took 36.3
minutes of wall time on 8 cores and 239 CPU-minutes (user plus system), over the budget of 30 minutes
and 200 CPU-minutes for the sign-off. An earlier whole sign-off the same day, with the capture under
mismatch still a row of the channel's configuration and eight runs each for two configurations, took
45.7 minutes and 224 CPU-minutes: the channel bench about 162 of them (eight runs), the pedestal bench
37 (40 runs) and the array's configuration about 23 (summed from the runs' times), and the three
mismatch runs started only after every other run of the channel's configuration. The budget stands in
`signoff/pending` as `run_time`, and the design notes record what was tried.

At the four crossings of the ranges (`make crossings`, outside CI, table in `doc/crossings.md`, run on
2026-12-21) every row was met except the project row `sine_amplitude` at ff, 1.98 V, 0 C with resistors
and capacitors high: 5.24 % against 5 %, the slope error of the one-point calibration. It stands in
`signoff/pending`.

The typical capture, pedestals subtracted, with its fitted sine (`make capture` on 2026-12-21, channel
bench, tt, extracted array; 0.52 LSB rms):

![250 MHz capture at tt](doc/capture_tt.png)

The drawn array (`layout/array.tcl`, 494.5 by 169.7 um, 16 cells between two end dummies, R_TERM at
the pin end):

![array layout](doc/array_layout.png)

What is not met or not built yet is in `signoff/pending`: the model and its rows, the logic bench and
flow, the logic and model faults, the two-point calibration, the termination's spread, the capture
below the ramp start, the logic on transistors, and the run time.

## Pins

| Pin | Direction | Level | Note |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V, 1.62 to 1.98 V | |
| VIN | analog in | 0.1 to 0.6 V | 50 ohm to VSS at the pin (R_TERM) |
| VCAL | analog in | 0.55 V | calibration reference, about 70 uA while calibrating; 5 pF on the bus |
| VRAMP0 | analog in | 0.085 V | ramp start level, low-impedance source; set from the mean pedestal |
| VCTRL | analog in | 0.7 V to VDD | delay-line control; about 1.0 V gives 400 ps at tt |
| TRIGGER | digital in | CMOS | rising edge stops the delay line once armed |
| CLK | digital in | 250 MHz | Gray counter and sequencer |
| RST_N | digital in | CMOS | start-up: bias wait, ramp reset, calibration |
| SPAN[11:0] | digital in | 2997 | code difference of VCAL and VCAL/4 summed over the 16 cells (16 x 187.3) |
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
| `make check` | builds the logic and the array's layout, runs the Python and RTL tests, and runs the whole sign-off of the three configurations; this is what CI runs |
| `make test-rtl` | the logic bench: the self-checking testbench around the model and the product RTL, with the Icarus reset test (about 12 s) |
| `sh flow/run.sh` | routes the logic through the kit's stock OpenROAD flow at its slow and fast corners into `build/flow` (16 to 22 CPU-minutes); `python3 benches/flow.py` prints the slacks. Not yet part of the sign-off, because the logic misses setup |
| `make layout` | draws the array in Magic from `layout/array.tcl` into `build/gds/array.gds` (a few seconds) |
| `make crossings` | runs each block's shortest bench once at four crossings of the ranges, outside CI, and writes `doc/crossings.md` |

`signoff` is a tool that the project needs (it is installed on the build machines, and `signoff help`
describes it). It judges every row of the specification's table over the corners. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which CI prints. There are three configurations, run at the same time:
`signoff/array.toml` judges the drawn array alone (DRC, LVS, extraction with resistance, its two rows
and its layout fault); `signoff/yellow_ramp.toml` judges the channel, with the array extracted with
capacitance only; and `signoff/channel_mismatch.toml` holds the capture under mismatch, whose long runs
would otherwise start last. All three must end PASS or OPEN.

Other tools: ngspice 45 with d_cosim and Icarus Verilog 13, Yosys with read_slang, Magic and Netgen
with the kit's setup, Python 3.11 with numpy, scipy, pytest and matplotlib; the layout picture is drawn
by KLayout's Python module (`$PYTHON_EXE tools/plot_layout.py build/gds/array.gds doc/array_layout.png`).
`.ci/run` installs the Python packages and checks the rest.

## Layout of the project

| Folder | Content |
|---|---|
| circuits/ | one block a file: bias, delay_line, ramp, reference, comparator, sample_cell, array, channel |
| layout/ | `array.tcl`, the Magic script that draws the array from the kit's generated devices |
| rtl/ | gray_counter, capture, trim_search, sequencer, channel_logic |
| model/ | the real-number model of the analog blocks (sampler, ramp, comparator, reference, channel_model) and its parameter table |
| benches/ | ngspice decks and command benches, one for each row |
| yellow_ramp/ | readout and sine fitter (product code) |
| flow/, tools/ | synthesis script; the netlist-to-SPICE generator, the crossings and datasheet tables and the plot scripts |
| signoff/ | the three configurations and their shared channel part, the copy of the locked limits, and the pending list |
| tests/ | pytest; tests/faults holds planted faults, tests/cases the inputs of the tests |
| doc/ | design review table, design notes, crossings table, plots |
