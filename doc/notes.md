# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic
runs of the named bench.

## Bias

- **VGS/R branch without headroom.** The first cut summed a separate VGS/R loop (a follower into a
  resistor, collected by a PMOS diode). At ss_cold a VGS of about 0.55 V plus a PMOS diode near 1.2 V
  exceeds 1.62 V, so the loop saturated. Fixed by a divided-VGS beta multiplier: M1's gate sits on a
  divider from its drain, so the VGS share flows in the same core resistor as delta-VGS.
- **Kick device shorting the core.** The first start-up device ran from the PMOS gate line into M2's
  gate and, in triode, tied the two nodes into a diode stack at 0.5 V at ss_cold; the core stayed at
  87 nA. The kick now pulls the PMOS gate line to VSS.
- **Start-up sensing a voltage.** Sensing M2's gate voltage let the operating point settle at ss_cold
  in a low-current state (about 1 uA in the core). The start-up now senses M1's current through a
  quarter-size copy.
- **No operating point at tt.** With a 78 kohm core resistor the loop gain peaked at 0.98 (loop-break
  sweep). 58 kohm gives a peak near 2.
- **Model check failure.** pfet_01v8 at w=0.42 l=20 fails the BSIM4 parameter check at ss (negative
  Pclm, fatal). The pull-up uses w=0.5 l=20.
- **M2 in triode at ss_cold.** With the PMOS mirror at w=20 l=4, M2 kept 0.06 V. The mirror is now
  w=40 l=2.
- **Mirror drift with supply.** The drain of the ramp-reference sink moves from 0.46 to 0.95 V over
  the corners, which gave a 1.4% unit-current error in the direction that narrows the trim margin.
  The NMOS mirrors are now l=8.
- **Slow start-up at tt (1.1 us).** The cascode-gate line charged from 0.8 uA and vbp_ramp overshot,
  which pulled icomp off. Four times the cascode-bias current and a twelve-unit reference brought
  settle_us to 0.39 us (bench startup, tt).

## Ramp

- **Drifting meter current with trapezoidal integration.** Next to the MIM capacitors, the current in
  a bench meter drifted by 1.7% over 15 us while every node held still, which gave a false 8.9 us
  settle at ff_cold. The ramp and startup decks use `method=gear`.
- **Measure at the trip point.** A measure placed exactly at the bench sequencer's 0.65 V trip found
  no crossing. The linearity window now ends at 0.63 V.
- **Glitch measured where nothing switches.** Trim changes made during reset switch no units, so the
  gate-line step is measured at the ramp release instead.

## Comparator

- **No gain at 0.1 V, ff_hot.** With a diode-connected NMOS mirror as the pair's load, the pair source
  sat at 0.48 to 0.54 V, below the 0.59 V that the mirror's gate needs. The first stage is now folded,
  so the pair drains sit near 0.25 V.
- **Slow folded stage.** A folded stage with a PMOS mirror on top took 19 to 25 ns to fire (10 to
  14 mV of lag), because its output slewed from a rail to a second-stage threshold that did not track
  it. The fold now uses an NMOS mirror, and the second stage is biased from a replica.
- **Ramp load before firing.** PMOS top sources from vbp, with a gm near the pair's, let the ramp-side
  drain rise before firing: 30 fF of ramp load before and 4 fF after. The tops are now 220 kohm
  res_high_po, carrying at least half the tail at ss_cold.
- **Offset from a gain-limit resistor.** A resistor between the fold nodes cut the first-stage gain to
  2.6 and gave an offset sigma of 8.2 mV. Removed (gain 8, sigma 5.5 mV in a 48-comparator run).
- **Pair size against ramp load.** A pair of W = 26 um (3.9 um2) changed the ramp load by 9.2 fF when
  firing, over the 6 fF that the ramp capacitor allows. W = 16 um gives 5.6 fF at tt, at the cost of
  the pedestal sigma stretch (5.6 mV against 4 mV).
- **Cascode sinks in triode at ff.** The cascode bias device is now L = 12 um.
- **Operating point at the trip point.** The .noise operating point stalled with the test comparator
  exactly at its trip; the noise bench sets its input 3 mV below.

## Sample cell and array

- **Subcircuit node named gnd.** Inside a subcircuit, `gnd` is ngspice's ground, so a dummy gate was
  grounded and the pedestal read -70 mV. Renamed.
- **Gate fall of 35 ps.** A plain tapered driver gave a 40 ps aperture. Skewed stages open the PMOS
  one stage before the NMOS and close each dummy one stage after its switch.
- **False aperture from feed-through.** Letting the input move on after the sample gave a false
  40 ps. The bench now compares against a flat run that steps to the same end value.
- **Numerical scatter in the pedestal bench.** At the default reltol the cells scattered by a few mV
  (sigma 7.8 against 4.9 mV for the same seed). The pedestal deck uses reltol=1e-4.
- **VCAL bus dip.** All 16 cells releasing together dipped the vcal bus, and calibration converted
  12 mV lower than the line at tt. The array carries 5 pF of MIM on vcal.
- **Half-width NMOS dummies.** They over-cancelled: +12 mV held at 0.1 V and an +18 mV code offset at
  the ramp start (tt), a 4 to 6% slope error after calibration. The NMOS dummy is 0.4 of the switch.

## Logic

- **Reserved word.** `cell` is a Verilog keyword; the port is `cell_index`.
- **Preset erasing codes.** A preset held through the whole ramp reset wiped the codes before the
  readout, which runs during the reset. The preset now starts after the readout.
- **Counter wrap.** A wrap at the end edge could give a late comparator code 0. The counter holds at
  255.
- **Bridge thresholds.** With a band between in_low and in_high, a d_cosim input passed through X and
  Verilog counted 0, X, 1 as two rising edges; a test counter ran 20% fast. The bridges use one
  threshold.
- **Liberty before read_slang.** Yosys did not know the kit cells' pin directions, and `check
  -assert` found undriven outputs. The script reads the Liberty file first.
- **Isolation cells.** ABC picked low-power isolation cells; they are excluded, as in the kit's flow.
- **Flip-flops on the free-running clock.** The first synthesis had 229 of them, about 0.7 mA. A
  Gray-only counter, a smaller search state and clock gates on the search, readout and synchroniser
  registers leave 42.
- **Stale fired flags.** Gating the synchronisers only in the last wait before release left old
  values, and every event cell read 0. The gate also opens in the calibration settle and the window
  after the stop.

## Delay line

- **Tap load.** With one replica-sized starving device per inverter and 6 fF on each tap, the step at
  the strongest control was 613 ps at ss_hot (scratch deck, before the line was in the channel). Four
  replica-sized devices in parallel bring it to 260 ps there.

## Channel bench

- **Logic outputs that never moved.** The first channel run left every logic output at 0. d_cosim
  with Icarus fills the Verilog input vector from its most significant bit, so the first net in the
  bracket was in_bits[27], not the clock. The bench now lists inputs and outputs from the top bit
  down (checked with a one-line Verilog module that prints its input vector).
- **Run time of the clock.** With a 250 MHz pulse clock through 50 ohm, 1 us of the channel took
  5.3 minutes (15,300 time points, most of them at the clock's corners). CLK reaches only the logic,
  which runs in Icarus, so it is now a digital oscillator with 300 ps of delay for the clock tree and
  clock-to-output time; the whole 12.8 us run then took 5.2 minutes with a stand-in array.
- **Trigger train rejected by ngspice.** Times printed with four digits collided, and ngspice
  reported non-increasing PWL points. They are now printed with eight.
- **Cell 15 an outlier.** In the first whole sign-off run the tt residual was 1.13 LSB, almost all of
  it on cell 15: tap 15 also drove the buffer for line-ready, so its edge came late. Line-ready is
  now taken from the dummy stage after tap 15, and every tap has the same load (0.59 LSB after the
  change, channel bench, tt, schematic).
- **VCTRL search that stalled.** The search stopped at VCTRL 1.018 V and a 377 ps step, because
  secant steps on the step against VCTRL kept landing on the same side. It now uses false position
  on the inverse of the step with the Illinois correction, ten runs at most and a 1.5 ps tolerance;
  at tt it ends after six runs at 399.95 ps.
- **Amplitude and offset at ff_cold.** The fitted amplitude was 11% off and the offset 12 LSB. R_TERM
  of res_high_po moves with the process, so the pin sits below half of the source against a 50 ohm
  source, and the bench compared with the open-circuit source. The bench now measures the pin's
  baseline at the pedestal trigger and holds the fit to the sine at the pin; it prints the
  termination that this implies. The spread of the termination itself stands in the pending list.

## Mismatch of the sine capture

The project row `sine_capture_mismatch` (three seeds at tt, at most 1 LSB) is still missed. Attempts:

1. The readout subtracts each cell's pedestal from a baseline capture: 1.35 to 1.85 LSB (first whole
   sign-off run).
2. The equal tap loads and the better VCTRL search above: 0.83 to 1.28 LSB (channel bench, tt, three
   seeds, schematic).
3. A probe of the sampling instants with the same three seeds at tt (the delay bench's circuit, the
   fall of each cell's NMOS switch gate) shows where the rest comes from: after a straight-line fit
   the taps scatter by 8 to 10 ps rms and the sampling instants by 10 to 13 ps rms, which at the
   sine's slope is about 1 LSB. Starving devices of four times the area at the same W/L (w=1 l=2,
   and the replica alike) did not help: the wider devices have a lower threshold, so the 400 ps step
   moves to VCTRL 0.85 V, where they sit nearer weak inversion, and the scatter grew to 15 to 18 ps.
   Longer devices at a higher overdrive would cut it, but then the step at the strongest control
   misses 400 ps at ss_hot. The change was not kept.

What remains is a fixed-pattern time error, which a waveform sampler usually removes by a per-cell
time-base calibration in the readout; it stands in the pending list.

## Power

- **Logic on transistors.** The synthesised logic (1342 cells) on the kit's cell transistors took
  31 minutes and 9.6 GB for 240 ns, too long for a 100-count window in CI. The power bench now runs
  the gate-level netlist in Icarus on the kit's cell models over 225 counts, and takes the energy of
  each input step of each cell from a transistor run of that cell in that state, the charge of each
  net from its pin and wire capacitance, and the leakage of every cell (0.38 mA at tt). The whole
  transistor run over 100 counts stands in the pending list.
- **Delays for the activity.** From the tt Liberty tables the unbuffered netlist has a 6.6 ns path
  against the 4 ns clock, so the gate-level run scales every delay by 0.55 to keep the activity of a
  working design. Timing closure belongs to the flow.
