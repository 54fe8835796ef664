import os
import sys
from pathlib import Path

from logic_power import PowerError, logic_current_ma
from channel import CHANNEL_PINS, PERIOD, ROOT, SINE_OFFSET, header, measured, pins_and_supply, run_ngspice

# ANALOG EVENT
# the logic's sequence as sources: ramp reset, arm, trigger, window, conversion of 256 counts with mid-scale trim
ARM = 100e-9
TRIGGER = 300e-9
HOLD = TRIGGER + 6 * PERIOD
RELEASE = TRIGGER + 12 * PERIOD
CONVERSION_END = RELEASE + 256 * PERIOD
SINE_START = TRIGGER - 5 * PERIOD
SINE_END = TRIGGER + 5 * PERIOD

# The line runs for 6.4 ns of the event, so its current hardly depends on the control; 1.0 V is near the
# 400 ps point at every corner.
CONTROL = 1.0


def analog_deck(vdd, vctrl):
    return header("power of the analog channel over one sampling and conversion event") + pins_and_supply(vdd) + f"""
vctrl vctrl 0 {vctrl:.5f}
* The sine runs only around the window, because a running sine sets the time step everywhere.
vin_source vin_open sine_off sin({2 * SINE_OFFSET} 0.44 250e6 {SINE_START} 0 0)
vin_end sine_off 0 sin(0 -0.44 250e6 {SINE_END} 0 0)
rin_source vin_open vin 50
varm arm 0 pwl(0 0 {ARM} 0 {ARM + 100e-12} {vdd} {HOLD} {vdd} {HOLD + 100e-12} 0)
vhold hold 0 pwl(0 0 {HOLD} 0 {HOLD + 100e-12} {vdd})
vcal_gate cal 0 0
vlow ramp_low 0 pwl(0 {vdd} {32e-9} {vdd} {32.1e-9} 0)
vref ramp_ref 0 pwl(0 0 {36e-9} 0 {36.1e-9} {vdd} {RELEASE} {vdd} {RELEASE + 100e-12} 0)
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vref_on ref_on 0 0
vref_low ref_low 0 0
vtrigger_source trigger_open 0 pulse(0 {vdd} {TRIGGER} 200p 200p 20n 10u)
rtrigger trigger_open trigger 50
xchannel {CHANNEL_PINS} channel
.options klu
.control
save i(vdd)
tran 0.5n {CONVERSION_END} 0 4n
meas tran analog_current avg i(vdd) from={TRIGGER} to={CONVERSION_END}
let analog_current_ma = -1e3 * analog_current
print analog_current_ma
.endc
.end
"""


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    analog = measured(run_ngspice(analog_deck(vdd, CONTROL), "analog"), "analog_current_ma")
    if analog is None:
        sys.exit("analog current was not measured: see analog.log")
    print(f"analog_current_ma = {analog:.4f}")
    # the logic: gate-level switching over the conversion window, each step's energy from the kit's cell transistors
    try:
        logic = logic_current_ma(vdd, Path(os.environ["SIGNOFF_DIR"]) / "logic")
    except PowerError as error:
        sys.exit(f"logic current was not measured: {error}")
    print(f"logic_current_ma = {logic:.4f}")
    print(f"supply_current_ma = {analog + logic:.4f}")


if __name__ == "__main__":
    main()
