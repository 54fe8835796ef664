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
- **Pedestal sigma stretch.** With its parts printed apart, the pedestal spread was 5.54 mV, of which
  5.17 mV from the comparators and 0.64 mV from the switches (pedestal bench, tt at 1.62 V, eight seeds,
  schematic). One attempt at the 4 mV stretch: the signal-side device of each pair at W = 48 um (scratch
  deck) gave 4.70 mV, with the mean pedestal moved to -38 mV. The ramp-side device alone then leaves
  3.78 mV, so 4 mV needs both devices about three times wider, and so about three times the ramp load
  when firing (5.6 fF now, 6 fF allowed). Not kept; the stretch row gates nothing and stays missed.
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
  12 mV lower than the line at tt (schematic). 5 pF of MIM on vcal at the pin end left 2.2 mV; with
  resistance in the extraction it did not hold, and each cell now has a reservoir of its own (see
  the calibration path below).
- **Half-width NMOS dummies.** They over-cancelled: +12 mV held at 0.1 V and an +18 mV code offset at
  the ramp start (tt), a 4 to 6% slope error after calibration. The NMOS dummy is 0.4 of the switch.

## Array layout

- **Line coupling into the held node.** In the first drawing each hold node sat 4.7 fF from the input
  line (extraction, capacitance only), which carries the sine on after the sample. The TG's line and
  hold sides now leave on opposite sides, and hold passes the calibration driver on met4: 1.7, then
  1.5 fF, the same in every cell.
- **Gencell names.** The kit's device generator names its cells from a short hash, and two different
  devices got the same name, so one replaced the other. The script names each device cell itself.
- **Off-grid pads.** A device placed at a point off the manufacturing grid left its stacked vias
  off-centre and DRC failed. Every device is centred on the nearest grid point.
- **Fingers and extraction.** The first array drew narrow fingers: 2291 extracted devices, which slowed
  every long bench. Fewer, wider fingers, with the gate contacted at both ends where the finger is 3 um
  or wider, leave 65 devices a cell (1189 in all), and the hold wiring fell from 30.5 to 23.6 fF; the
  pedestal level moved by +6.8 mV, the same in every cell.
- **R_TERM at the pin, seen only with resistance.** With capacitance-only extraction the pin, the line and
  every switch are one node, so R_TERM drawn at the far end passed; the array's own configuration
  extracts with resistance, and that slip is its planted fault (far cell 3.5 to 4.4 % low at 0.6 V).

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
- **Registers loaded after the finish.** With the two-point search a cell register could still take
  the count after the conversion's finish: when the ramp stepped to VRAMP0 during the readout, the
  registers of two cells held just below the ramp start were loaded again (logic bench). The codes read
  did not change, because the prefired flag forced those cells to 0, but the gating was wrong. Cell
  registers now load only from start to finish.
- **The pair of the two-point search.** The search needs no extra conversion of R + 1: when any bit is
  cleared, the last cleared trial is R + 1, because every bit below it was kept. Only TRIM 0 can be
  missing from the pair, when no bit was kept, and the search converts it then.
- **Model speed in Icarus.** The first real-number model ran about 15 times slower than needed,
  because Icarus keeps cancelled waits queued and converts reals through slow system calls. The model
  holds one timer a cell, unpacks values only when they change and evaluates the sine in closed form
  (256 events in 8.5 s).

## Delay line

- **Tap load.** With one replica-sized starving device per inverter and 6 fF on each tap, the step at
  the strongest control was 613 ps at ss_hot (scratch deck, before the line was in the channel). Four
  replica-sized devices in parallel bring it to 260 ps there.

## Calibration reference

- **Enable switch placement.** With the divider's enable switch at the bottom, its resistance adds to
  the lower unit and raises the quarter tap by about 0.6 % of its level at ss_hot (W = 40 um, about
  50 ohm). At the top it scales the whole divider instead, and the tap is 0.87 % below a quarter at
  ss_hot (reference bench, schematic, `reference_ratio` 0.2478); the search sees that ratio, and the
  model takes it from the characterisation.
- **Channel runs without the block.** The first channel run after the reference was added stopped in
  ngspice on an unknown subcircuit: a command bench's netlist holds only the cells in its `cell` list.
  The channel and power benches list it now. The delay bench, which instantiates the channel, failed
  at every crossing until it drove the two new control pins.
- **Bus settling.** Against the array's 5 pF of VCAL decoupling and the 16 cells on the bus, the
  1.1 kohm tap left 0.031 LSB of error 32 cycles after each change of level at ss_hot (reference
  bench, schematic reference, extracted array). With the cells' reservoirs the bus carries about
  20 pF, and the same tap left 0.43 LSB with units of 0.6 kohm; units of 0.4 kohm (W = 2.85, L = 3)
  leave 0.034 LSB, at 240 uA from VCAL at ss_hot and 330 uA at ff_cold while calibrating (reference
  bench, signoff sim of 2026-12-22).

## Calibration path

- **The calibration path's own gain.** With the array extracted with resistance, the 16 calibration
  gates, released at once onto one bus, held VCAL less VCAL/4 3 % longer than the bus, while the
  line held its span 2.4 % short (calibration bench, signoff sim at each corner of 2026-12-22). The
  search trims the ramp on the calibration path, so after an exact calibration the line converted
  4.99 % low at tt, 4.08 % at ss_hot and 6.31 % at ff_cold, and at ff_cold seven far cells held VCAL/4
  up to 87 mV below the bus, under the ramp start, and read 0, which the search takes for an extreme
  code. Cause: every gate's channel charge goes into the bus at the same moment, the far cells reach
  the bus's 5 pF at the pin end only through its wiring, and they hold the dip, which is deeper at
  VCAL/4, where the switches carry more charge from a higher source impedance. A line switch opens
  alone and finds the whole line at its source. Attempts, each on the array extracted with
  resistance at tt, ss_hot and ff_cold:
  1. A 1.2 pF MIM reservoir in each cell on the bus. Runs of a single cell with the bus emulated
     (outside the project) had shown that 1 to 1.5 pF at the gate's source, whatever the resistance
     behind it, holds the calibration span within 0.4 % of the line's at the three corners. The
     gradient along the row went, but the calibration span came out 0.9 to 1.2 % short of the line's:
     the 16 drivers that switch at once slowed on their shared supply wiring (gate fall 44 ps against
     the line driver's 34 ps at tt).
  2. Supply decap under the reservoir, 3.2 pF of nfet gate at L = 1 um: within 0.25 % at the three
     corners, but its 96 fingers a cell added 1728 devices to the extracted array, which every long
     bench simulates.
  3. Fewer, longer fingers: four devices of W = 20 um and L = 5 um a cell (3.4 pF) gave 0.11 % at tt.
  4. A MIM keeps 1.34 um from unrelated met3, which the tracks between the calibration half and the
     zone did not leave (DRC), so the reservoir moved below the calibration half, where only the
     supply tracks cross on met3, with a met5 rail up to the bus. With 1.2 pF the line converted
     0.47, 0.46 and 0.43 % high after an exact calibration; with 1.0 pF and 2.9 pF of decap 0.39, 0.41
     and 0.27 %, with VCAL/4 held at 0.132 V or more in every cell (calibration bench, codes). Kept.
  The 5 pF at the pin end went, the array grew from 169.7 to 209.1 um in height, and the divider's
  units were cut for the bus's settling (calibration reference, above).
- **The model's calibration path.** The model sampled the bus with the line's gain and pedestal. The
  characterisation now opens the calibration gates on VCAL and VCAL/4 as the sequencer does and gives
  each cell a calibration gain and pedestal of its own, against the bus levels of the reference
  model. With capacitance only, the calibration path holds its span 0.12 to 0.56 % shorter than the
  line over the corners (model bench, clean-clone `.ci/run` of 2026-12-22 at commit 05f89ec). The
  logic bench, which runs the model with parameters of its own, stopped at time 0 until it gave them.
- **Side effects.** In the same run the far-cell bandwidth fell from 1224 to 1154 MHz at ss_hot with
  capacitance only (1168 to 1101 MHz with resistance), and the typical capture's residual rose from
  0.46 to 0.58 LSB; the fitted amplitude, which had read 5.75 % low at ff_cold, read 1.98 to 2.78 %
  low, and the model's INL at ss_cold fell from 1.055 to 0.903 LSB.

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

- **Two-point calibration in the channel.** The search converts VCAL and VCAL/4 for each of five
  trials, so the calibration takes ten conversions instead of six, and CAL_DONE rose at 8.27 us at
  tt. Closing the calibration gates at each finish, with the bus switch, lets the 32 cycles of settling
  run through the readout, and the calibration then ended 0.45 us sooner (logic bench: 2150 to 2038
  cycles for a typical search). CAL_DONE rose at 7.36 us at ff_hot and 7.91 us at ss_hot (channel
  bench), and the pedestal trigger sits at 8.8 us.
- **VRAMP0 from the mean pedestal.** The codes sit about 13 to 17 mV above the input over the corners
  (held-node pedestal, comparator delay times the slope and hold coupling together; channel bench and
  pedestal bench at tt), the opposite sign to the plan's estimate. VRAMP0 moved from 0.07 to 0.085 V,
  which leaves about 14 spare codes at each end of 0.1 to 0.6 V at tt.
- **Device bypass.** Most of the channel is idle between events, and ngspice evaluated every device at
  every step. With `bypass=1` the transient took a third less at tt and the residual moved from 0.520
  to 0.533 LSB. In the pedestal deck it moved the switch part of the spread from 0.93 to 0.65 mV for
  the same seed, so the pedestal deck keeps every device evaluated.
- **Amplitude low at ff_cold after the two-point calibration.** The fitted amplitude reads low at every
  corner (2.2 to 3.4 %) and 5.67 % low at ff_cold against the project row's 5 % (clean-clone run of
  2026-12-21), where the one-point calibration gave 4.62 %. Not separated yet: the far cells' roll-off
  at 250 MHz, the trim's half step, and a gain difference between the line path and the calibration
  path. It stands in the pending list.
- **Mismatch runs past their time-out.** In a whole sign-off run beside other work (load about 11 on
  8 cores) two of the three mismatch runs of the channel bench passed 40 minutes and were stopped. The
  channel and agreement benches now allow 60 minutes a run; on the clean-clone run the mismatch
  configuration took 33.7 minutes.
- **Control bracket too narrow with the drawn array.** The search's first bracket, 0.92 to 1.24 V, came
  from the schematic runs (0.95 to 1.21 V). With the array extracted, 400 ps needed 1.42 V at ss_cold and
  1.55 V at ss_hot, so the search first had to move its upper end to VDD and took five runs there. The
  bracket is now 0.98 to 1.58 V (1.00 to 1.55 V needed over the corners, whole sign-off of 2026-12-21).
- **Amplitude at one crossing.** At ff, 1.98 V, 0 C with resistors and capacitors high, the fitted amplitude
  was 5.24 % low against the project row's 5 % (crossings run of 2026-12-21, extracted array), the
  one-point calibration's slope error (review finding V2). With the two-point calibration the same
  crossing gave 4.34 % (crossings run after the change).

## Mismatch of the sine capture

The project row `sine_capture_mismatch` holds the typical capture to 1 LSB on three fixed mismatch seeds
at tt. Attempts, in order:

1. The readout subtracts each cell's pedestal from a baseline capture: 1.35 to 1.85 LSB (first whole
   sign-off run).
2. The equal tap loads and the better VCTRL search above: 0.83 to 1.28 LSB (channel bench, tt, three
   seeds, schematic).
3. A probe of the sampling instants (the fall of each cell's NMOS switch gate) with the same seeds: after a
   straight-line fit the taps scatter by 8 to 10 ps rms and the instants by 10 to 13 ps rms, about 1 LSB
   at the sine's slope. Starving devices of four times the area at the same W/L moved the 400 ps step to
   VCTRL 0.85 V, nearer weak inversion, and the scatter grew to 15 to 18 ps. Not kept.
4. **Matched devices as separate instances.** Every copy made with m shared one mismatch draw, so the delay
   line, the ramp and the bias carried about twice their true mismatch. They are now separate instances
   (delay line 136 to 340 transistors, ramp 62 to 282, bias 17 to 69); at tt without mismatch the ramp,
   delay and startup figures moved only in their last digits. The same three seeds now draw different
   values: 1.02 to 1.99 LSB, with the taps at 10.5 to 20.6 ps rms and the instants at 9.6 to 21.4 ps
   (channel bench, tt, schematic). The row was still missed.
5. **Where the tap scatter comes from.** With the mismatch of one device group at a time switched off
   through the kit model's `mult` parameter (search deck, seeds 1 to 3), the taps scatter by 2.8 to 5.7 ps
   without the stages' switching devices (l = 0.15) and by 9.2 to 19.9 ps without the starving devices.
   The switching devices dominate. Twice their W and L doubles the step (420 ps at the strongest control
   at tt), and four times their W leaves about 440 ps at ss_hot, so either misses `delay_reach_fast`
   unless the starving current grows. Not done.
6. **A larger first stage in the cell's switch driver** (`xtap1n` 0.42 to 1.68 um, `xtap1p` 1 to 4 um,
   seed 1): the driver's own scatter halves (5.4 to 2.6 ps), but the heavier tap load moves VCTRL from
   1.00 to 1.11 V and the taps get worse (20.5 to 24.5 ps), so the instants go from 21.4 to 24.4 ps. Not
   kept.
7. **Time-base calibration in the readout.** Two more events of the same sine, triggered 90 degrees apart
   in phase, give each cell's sampling-time offset by a joint fit (per-event phase and offset, one
   amplitude, offsets with zero mean and zero slope so that the step stays a figure of the fit); the
   sine event that the rows judge is a third, separate event. On the schematic the three seeds gave
   0.61, 0.69 and 0.81 LSB (1.95, 0.99 and 2.05 without the correction), and the measured offsets lay
   within 4.7 to 5.1 ps of the probed instants. Four events (pairs 180 degrees apart) reached 2 ps and
   0.51 to 0.69 LSB, at 4.5 CPU-minutes more a run, and were left out. At tt without mismatch the
   two-event correction costs a little (0.55 to 0.70 LSB), because its own error is then larger than the
   offsets it removes.
8. **Time base on the drawn array.** With the array extracted (capacitance only) the same bench gave
   0.79 to 0.85 LSB on the three seeds, met, but 1.19 LSB at tt without mismatch, which misses
   `sine_capture_typical`: the instants there scatter by 1 ps, yet the two events measured 6.9 ps of
   offsets. Even with the probed instants as offsets the fit left 0.79 LSB at tt; a common polynomial of
   the level removed almost none of it, and a per-cell constant no more than chance, so the codes
   carried a scatter of their own. It was numerical: with `method=gear` the same deck gave 0.61 LSB
   (and the pedestal codes at tt, 128 and 129 alternating before, all 129); with reltol=1e-4 it ran
   over twice as long, and with trtol back at 7 (`set xtrtol=7`) the pedestals scattered by 8 codes.
   The channel deck now integrates with Gear's method, and the time-base events use a 500 MHz sine,
   whose twice steeper slope halves the time error that a code error gives each offset: the offsets
   then lay within 2.1 ps of the probed instants at tt and 2.7 to 3.8 ps on two seeds (channel bench,
   extracted array). In a whole sign-off of 2026-12-21 the three seeds gave 0.53 to 0.78 LSB, met
   (1.03 to 1.75 LSB without the correction), and in `.ci/run` on a clean clone the same day, with the
   control search's new bracket, 0.69 to 0.80 LSB (1.18 to 1.99).

## Model and agreement

- **Hold coupling.** After a cell samples, 6.2 % of the ramp's travel (5.6 % at ss_hot) reaches the held
  node through the comparator's input, so the trip point rises from 11 to 44 mV above the held level
  between 0.1 and 0.6 V (characterisation, tt, extracted array). The model folds it into each cell's
  gain and pedestal; the two-point calibration removes its linear part.
- **Pedestal bow.** The held pedestal bows by 1.2 mV (1.9 mV at ss_hot) between the middle and the ends
  of 0.1 to 0.6 V, which is most of the model's INL (0.41 LSB at tt, 0.78 LSB at ss_hot).
- **Agreement, first build.** The worst code difference on the 250 MHz capture was 19 LSB at tt. About
  15 LSB came from the sine that the model was given: its amplitude and offset were read at the pin
  partway up the first period (0.2334 V about 0.3713 V instead of 0.2199 V about 0.3499 V); they now come
  from the source through the pin's DC division. About 10 LSB at the late cells came from one pole for
  every cell, while each cell that holds leaves the line, so the lag falls from 89 ps at cell 0 to 26 ps
  at cell 15 (tt); each cell now has its own pole from the characterisation. The bench's own short
  control search, on the line without the array, gave a step of 472 ps in the channel; it now uses the
  channel bench's search. The second event had slowed the line to let each level settle, which changed
  the sampling; its input steps now follow the switch gates of two cells through a matched line, half
  way between two instants.
- **Agreement, second build.** 7 LSB at tt and 8 LSB at ss_hot remain (agreement bench, extracted
  array). The model samples about 21 ps late at tt (25 ps at ss_hot), because its instants are taken
  where the switch gate crosses half the supply, while the switch opens earlier; and the cells at
  0.1 V in the second event read 12 to 17 on transistors against 10 in the model. Both are followed
  up in the third build.
- **Agreement, third build.** 2 LSB at tt, ff_cold and ff_hot and 3 LSB at ss_hot and ss_cold
  (agreement bench, signoff sim at each corner, extracted array), from 7 at tt. Three causes were
  mended, and the second build's two open causes turned out to be parts of them.
  - **Loose tolerance in the transistor events.** They ran at the default reltol of 1e-3, where the
    cells' instants scattered by 4.4 ps about their line (0.7 ps at 1e-4) and the held levels of the
    cells at 0.1 V in the early-firing event by 10 mV (103 to 113 mV at tt); the sine's codes moved by
    up to 7 against a run at 1e-4. The transistor deck now runs at reltol 1e-4, as the characterisation
    does, at 1.8 times the time.
  - **Aperture.** The switch opens 11 ps before its gate crosses half the supply at tt (14 ps at
    ss_hot, 9 ps at ff_cold). The array deck has the cells sample a 250 MHz sine of the channel's
    amplitude, and the aperture is the shift of the gate crossings that gives the held levels through
    the model's own sampler and poles, fitted over the cells; 1.2 mV rms is left at tt. The earlier
    21 ps held the feedthrough and the scatter above as well.
  - **Feedthrough.** Once a cell holds, 0.93 % of the pin's later travel still reaches its held node
    (tt; 0.85 % at ss_hot, 1.01 % at ff_cold). In the early-firing event the pin steps from 0.1 to
    0.6 V after cells 4 to 14 hold, which lifts them by about 5 mV. The array deck steps the pin by
    0.1 V for 2.5 ns once every cell holds, before the ramp moves, and the model adds the feedthrough
    times the pin's change since the hold.
  - **Not the comparator or the ramp's load.** The held levels at line close and at release differ by
    under 0.4 mV, and the transistors' codes follow the held levels cell by cell.
  - **Left: the late cell at the slow corners.** Cell 15, stepped 0.5 V 200 ps before its instant,
    reads 232 on transistors against 235 in the model at ss_hot. Its tracking pole falls with the level
    (4.88 GHz at 0.1 V, 4.21 GHz at 0.35 V, 2.57 GHz at 0.6 V with the cells before it holding, ss_hot),
    and the model's single pole is taken at 0.35 V. A pole that follows the level would need each
    cell's phase at two more levels and a tracking law solved step by step in the sampler.
- **INL at ss_cold and the sweep's spacing.** The model's INL reads 1.055 LSB at ss_cold against 1 LSB
  (clean-clone `.ci/run` of 2026-12-21). The bench places each code transition half way between two DC
  levels 0.5 mV apart, within 0.11 LSB, and the line through the end transitions carries the same
  error. The same model at ss_cold with levels 0.1 mV apart gave 0.879 LSB and a full-scale error of
  0.523 % instead of 0.602 % (signoff sim of the model bench in a scratch copy, not in the sign-off), so
  the miss is mostly the measurement's own step. The finer sweep cost 6 more CPU-minutes a corner (477
  against 104 CPU-seconds for the model runs), ten runs in all with the model fault, so the bench keeps
  0.5 mV until the transitions are found more cheaply, for example by a second, local sweep.
- **Run time of the characterisation.** One array deck (static analyses, three sampled levels at
  reltol 1e-4 with Gear, each cell's pole) took 250 CPU-s at tt on a quiet machine before the poles
  were added and 700 CPU-s on a loaded one after. The model and agreement benches at one corner share
  it through a file keyed on the corner and a hash of the netlist, inside the run's own folder. The
  aperture's sine transient adds about 40 CPU-seconds a corner.

## Flow

- **Congestion after repair.** The first routed run of the logic with the two-point search stopped in
  global routing (GRT-0116) after timing repair had added buffers. At 30 % utilisation, a placement
  density of 0.45 and one site of padding a cell it routes with no routing DRC or antenna violation.
- **Clock groups against maximum delays.** With `set_clock_groups -asynchronous` between CLK and the
  comparator clocks, OpenSTA dropped every `set_max_delay` between them and reported no paths. The
  groups now sit only among the comparator clocks; each crossing from CLK has a maximum delay (3 ns on
  the Gray bus, so that skew, setup and hold stay within one 4 ns count; 2 ns could not be met at the
  slow corner) and a hold false path.
- **Logic depth at the slow corner.** At first the logic missed 4 ns by 3.08 ns at the slow corner with
  the 5 % derate, and not only on the readout: decodes of the timer (restart, measured, finish) fed every
  register of the search, and at ss a register's clock-to-output time of 0.8 to 1.2 ns leaves about
  2.3 ns of logic a cycle. The sequencer's state is now one-hot, its decisions are stored a cycle
  ahead, the timer is cleared at the start, and the readout stores the selected Gray code and its
  prefired flag before the conversion to binary (VALID, CELL_INDEX and CODE one cycle later, still
  together). The Gray counter steps by parity, without an adder.
- **Ripple arithmetic.** The search's 4-bit and 7-bit sums mapped onto majority-gate chains of 0.7 ns
  a bit. The sum now starts each trial at -SPAN, so that its sign keeps or drops the bit; the codes are
  summed carry-save in two-bit parts, and the final pair's sum is taken a bit a cycle once, at the end
  (2060 cycles of calibration instead of 2038, the same trims). A serial comparison between
  conversions had first delayed the next calibration conversion, which the logic bench caught.
- **A slow set register.** The trial mask, reset to 10000, became a set flip-flop with 1.27 ns of
  clock-to-output time; it now resets to 0 and the restart loads it.
- **Synthesis at the wrong corner.** ABC maps with the typical Liberty, and at a 4 ns target it chose
  wide OR and NOR gates and majority gates of 0.7 to 1.2 ns at ss, which repair cannot swap because it
  keeps the footprint. ABC now aims at 2 ns, those gates are on the don't-use list, and repair aims
  0.2 ns above the setup limit.
- **Routing stuck on the right edge.** The detailed router stalled at 6 to 10 met3 spacing violations,
  about 5 minutes an iteration. Its report placed them at the right edge's pins against the supply
  grid's met3. The pins now keep off that edge, 4 um apart, and the route is clean after 4 iterations.
- **Closed.** Routed, the logic meets setup by 0.138 ns at the slow corner and hold by 0.081 ns at the
  fast one, with no violation (flow bench, signoff sim of the flow and power benches at tt). The flow
  takes 12 CPU-minutes. The margin is thin: a small change of the logic can move ABC's mapping by
  0.3 ns, so the flow runs again after every change of the logic.
- **Tool traps met on the way.** OpenROAD's SPEF reader drops nets whose names hold escaped brackets
  (the comparator clock buffers), so the bench times with OpenSTA. OpenSTA gives a clock net its SDC
  clock's rate rather than the activity file's, which counted the comparator trees at 250 MHz; a
  power run of the routed netlist must remove the comparator clocks first. Icarus matches neither escaped instance names nor bus
  bits from an SDF file, so the gate-level run renames them and restores the names in its VCD.

## Power

- **Logic on transistors.** The synthesised logic (1342 cells) on the kit's cell transistors took
  31 minutes and 9.6 GB for 240 ns, too long for a 100-count window in CI. A per-cell energy estimate
  from a gate-level run stood in first.
- **OpenSTA.** The logic's part now comes from OpenSTA's `report_power` at tt on the routed netlist
  with its parasitics, with the activity of an Icarus gate-level run with the flow's delays over one
  event after calibration. The comparator clocks are removed first, so that their trees are not
  counted at 250 MHz. At tt the channel draws 1.660 mA: 0.427 mA analog and 1.234 mA logic, of which
  0.512 mA is the free-running clock tree (power bench, signoff sim at tt). The routed logic before
  timing closure gave 1.128 mA through the same path; closing added about 13 registers on the clock.

## Run time

- **A whole run over the budget.** The first whole run with the drawn array took 34 minutes of wall time
  for the specification's benches alone (CI), over the 30 minutes for both configurations. The channel
  bench took 16.5 CPU-minutes a run (3 in the control search, 13 in the transient), eight runs in all,
  and Gear's method (see the mismatch notes) costs about a third more than trapezoidal steps. What was
  kept: the control search starts from the bracket that the corners have needed (4 runs instead of 6);
  the pedestal event follows the longest calibration at 8.9 us instead of 9.6 us; the time-base events
  run only in the mismatch samples; the start-up bench's slow supply ramp lasts 20 us instead of 100 us
  (40 s instead of 143 s at tt); the configurations run at the same time.
- **Mismatch runs at the end.** The next whole run (array and channel configurations at once) took 45.7
  minutes and 224 CPU-minutes. signoff takes a configuration's runs in the order of its rows, the locked
  table's first, so the three mismatch runs of the channel bench, a project row, started only after every
  other run had ended, 18 minutes in, and ran another 25 minutes on three cores. The capture under
  mismatch now has a configuration of its own, which starts with the others. Those three runs also took
  23.5 minutes each for their transient, against 17.7 minutes for the same deck (events 0.7 us later) in
  an earlier run of three; the cause was not found. With three configurations at once and eight runs each,
  ngspice runs (1.5 GB each) were killed for want of memory, so the three share ten runs at a time.
  `.ci/run` on a clean clone then took 36.3 minutes and 239 CPU-minutes in all. The budget is still
  missed and stands in the pending list.
- **What did not help.** In the profile of the channel's first 4.5 us (2501 time points, 8413
  iterations) 73% of the time went to device evaluation, about one time point for each clock edge. A
  maximum step of 8 ns instead of 4 ns saved 2.5% under Gear. `set xtrtol=2` saved 17%, but the probed
  sampling instants then scattered by 3.1 ps rms at tt instead of 0.6 ps. Leaving the readout bus
  digital (dumped as a value-change file instead of bridged to analog nodes) cut the time points by 6.5%
  and the time by nothing measurable. With a looser abstol (1e-10) and vntol (1e-5) the deck was still
  running after 20 minutes, against 17 at the defaults. A method switch from trapezoidal to Gear at the
  end of calibration (stop, option, resume) did not resume the transient. In the pedestal deck,
  reltol=2e-4 saved 14% but the switch part of the spread rose from 0.93 to 1.22 mV for the same seed,
  and Gear at reltol=1e-4 ran 30% longer.
- **The two-point calibration and the model in the sign-off.** The clean-clone `.ci/run` of 2026-12-21
  with the two-point calibration, the model and the agreement bench took 65.2 minutes and 341
  CPU-minutes. Device bypass in the channel deck and the shorter calibration held the channel runs near
  their earlier cost, but the array characterisation that the model and agreement benches share took
  10 to 22 CPU-minutes a corner (the extracted array's netlist, three sampled levels at reltol 1e-4 and
  each cell's pole), and the agreement bench's control search and transistor event about 6 more. The
  mismatch runs took 33.7 minutes on three cores beside the other configurations. Still open: a cheaper
  characterisation (fewer sampled levels, or the poles from one run), and the time-base events in a
  deck of their own that runs beside the main one.
- **Static trips in a narrow window.** In the array characterisation at ff_cold the three DC sweeps
  of the static trips took 1113 of the deck's 1367 CPU-seconds: 81 points of 0.5 mV over 40 mV, each
  about 4.6 CPU-seconds with gmin stepping. Without mismatch every cell trips 0.25 to 0.66 mV below its
  level over the corners, so each sweep now runs from 3 mV below the level to 1.5 mV above. At tt the
  characterisation fell from 742 to 292 CPU-seconds with the same trim, full-scale error and INL (model
  bench, tt, extracted array).
- **One control search a corner.** The channel and agreement benches each searched the line's control
  (2 to 4 CPU-minutes a corner). The first bench to ask now searches and the other reads its result,
  as with the characterisation.
- **Profile of the channel deck.** At tt the deck took 762 CPU-seconds on a shared machine: 14741 time
  points (3467 rejected) and 48109 iterations, two thirds of the time in device evaluation. XSPICE stops
  the transient at every digital event, so each clock edge is a time point: in the first 2.2 us the
  deck took 1114 accepted points with the 250 MHz clock and 700 with a 1 MHz one. Keeping the readout
  digital again (written as a value-change file) and tying SPAN off in the logic's domain took 5 % of
  the time points and 3 % of the iterations off; two of the 16 sine codes moved by one and the typical
  residual from 0.538 to 0.578 LSB. Eight runs of this deck (five corners and three seeds) cost about
  100 CPU-minutes, half of the budget, before the model, the agreement, the block benches, the array and
  the faults; the model fault alone reruns the characterisation at five corners (about 7 CPU-minutes
  each).
- **Block benches.** The delay and aperture decks no longer reset between runs (a reset reads and
  expands the netlist again), the ramp run ends 32 cycles after its second reset, the start-up ramps run
  one after the other in one circuit, and the noise and bandwidth decks keep each analysis's operating
  point (`keepopinfo`) and skip the direct attempt at it (`noopiter`), which ended in gmin stepping
  anyway. Every figure moved by less than 1 %; the whole sign-off saves about 8.5 CPU-minutes. The
  pedestal deck, 40 runs, saved only 2 %: its 6.8 ns sampling event takes 496 of its 844 time points.
  What did not help: a 50 ns maximum step in the start-up bench (settling 0.392 to 0.245 us), a 4 ps
  step or an earlier tap fall in the aperture bench (spread 12.41 to 12.29 or 13.05 ps), a 4 ns maximum
  step in the pedestal bench (switch part 0.790 to 0.804 mV for 4.5 % fewer iterations), a 0.5 ns step
  in the delay bench's weak run (step -0.75 %), a larger gmin factor (37 % more iterations in the
  bandwidth bench), and source stepping, with which the bandwidth bench found another operating point
  at 0.35 V (1800.8 instead of 1789.5 MHz): the array has more than one DC solution there.
- **Third round, whole run.** The clean-clone `.ci/run` of 2026-12-21 at commit 41b310d, with the
  cuts above, the flow, the model fault and the agreement's transistor events at reltol 1e-4, took 60.0
  minutes and 300 CPU-minutes. The channel's rows took 38 minutes and its faults 21 more: the model
  fault reruns the characterisation and the model at five corners (37 CPU-minutes), and signoff started
  those corners a few minutes apart. The characterisation cost 5.5 to 8 CPU-minutes a corner (12 to 23
  before), the capture under mismatch 25 minutes on three cores (34 before). The channel deck's eight
  runs, the model fault, the pedestal's 40 runs and the flow are now most of what is left, and none of
  them can be cut without moving a figure or dropping a row, sample or fault; the budget stays in the
  pending list.
- **Power bench left on the old ports.** The same run failed on `supply_current`: the power bench's
  gate-level run of the logic still drove the two vectors that the logic had before its ports were
  named, so no conversion started. The netlist writer and the testbench now use the named ports.
- **The calibration bench.** The array's configuration gained the calibration bench, four conversions
  on the analog channel with the array extracted with resistance at each of its corners. The whole
  `.ci/run` at commit 05f89ec took 36.2 minutes of wall time and 203 CPU-minutes with nothing else
  running; the array's configuration took 31 minutes, most of it that bench, the channel's 36 and the
  capture under mismatch 18, all three at once. The closed loop of the whole start-up calibration on
  that netlist would take about 10 us of transient a corner, so the bench converts at one trim.
