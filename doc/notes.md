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
