import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/gray_counter.sv", "rtl/capture.sv", "rtl/trim_search.sv", "rtl/sequencer.sv", "rtl/channel_logic.sv"]
MODEL = ["model/analog_model.sv", "model/sampler.sv", "model/ramp.sv", "model/comparator.sv", "model/reference.sv",
         "model/channel_model.sv"]
TESTBENCH = "benches/logic_tb.sv"
RUN_LIMIT = 300   # seconds

# MODEL PARAMETERS
# A channel near tt with unequal cells, so that no two codes of a conversion need be equal. The bench sets the
# ramp currents, gains and pedestals of its own cases from these.
PARAMETERS = """\
clock_period_s 4e-9
vcal_v 0.55
vramp0_v 0.05
first_tap_delay_s 0.9e-9
tap_step_s 0.4e-9

# ramp: 0.55 V/us at TRIM 15
units_n0 30
ramp_capacitance_f 51e-12
ramp_unit_current_a 0.6233e-6
ramp_bit_current_a_0 0.6108e-6
ramp_bit_current_a_1 1.2591e-6
ramp_bit_current_a_2 2.4683e-6
ramp_bit_current_a_3 5.0861e-6
ramp_bit_current_a_4 9.9728e-6
ramp_reset_error_v 0.0002
ramp_curvature -0.01

sampler_pedestal_slope 0.01
sampler_pedestal_curvature 0.005
sampler_pole_hz 1.5e9

comparator_offset_v_at_0p1 0.001
comparator_offset_v_at_0p35 0.0
comparator_offset_v_at_0p6 -0.001
comparator_delay_s_at_0p1 1.6e-9
comparator_delay_s_at_0p35 1.3e-9
comparator_delay_s_at_0p6 1.2e-9
comparator_ramp_load_f 4.5e-15

reference_ratio 0.25
reference_bus_error_v 0.0002
""" + "".join(f"sampler_gain_{k} {0.998 - 0.0001 * k:.4f}\n" for k in range(16)) \
  + "".join(f"sampler_pedestal_v_{k} {-0.018 + 0.002 * ((7 * k) % 5 - 2):.3f}\n" for k in range(16)) \
  + "".join(f"calibration_gain_{k} {0.998 - 0.0001 * k:.4f}\n" for k in range(16)) \
  + "".join(f"calibration_pedestal_v_{k} {-0.018 + 0.002 * ((7 * k) % 5 - 2):.3f}\n" for k in range(16))


class BenchError(RuntimeError):
    pass


def read_failures(text):
    """The count of the bench's 'failures = N' line, which must agree with its FAIL lines."""
    counts = re.findall(r"^failures = (.*)$", text, re.MULTILINE)
    if not counts:
        raise BenchError("the bench printed no 'failures = N' line")
    if len(counts) > 1:
        raise BenchError(f"the bench printed {len(counts)} 'failures = N' lines")
    if not re.fullmatch(r"\d+", counts[0].strip()):
        raise BenchError(f"garbled failure count: {counts[0]!r}")
    failures = int(counts[0])
    listed = len(re.findall(r"^FAIL \S+", text, re.MULTILINE))
    if listed != failures:
        raise BenchError(f"the bench counted {failures} failures but listed {listed}")
    return failures


def run(directory):
    parameters = directory / "logic_parameters.txt"
    parameters.write_text(PARAMETERS)
    compiled = directory / "logic_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *MODEL, *RTL, TESTBENCH], cwd=ROOT,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")

    start = time.monotonic()
    bench = subprocess.run(["vvp", "-n", str(compiled), f"+parameters={parameters}"], cwd=directory,
                           capture_output=True, text=True, timeout=RUN_LIMIT)
    seconds = time.monotonic() - start
    (directory / "logic.log").write_text(bench.stdout + bench.stderr)
    if bench.returncode != 0:
        raise BenchError(f"vvp exited with {bench.returncode}:\n{bench.stdout[-2000:]}{bench.stderr[-2000:]}")
    return bench.stdout, seconds


def main():
    if os.environ.get("SIGNOFF_DIR"):
        directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
        directory.mkdir(parents=True, exist_ok=True)
        text, seconds = run(directory)
    else:
        with tempfile.TemporaryDirectory() as folder:
            text, seconds = run(Path(folder))
    failures = read_failures(text)
    for line in text.splitlines():
        if line.startswith(("FAIL ", "  ")):
            print(line)
    print(f"the bench ran for {seconds:.1f} s")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")
