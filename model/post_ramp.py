# ==============================================================================
# post_ramp.py  wake time and ramp linearity of the adc_ramp run
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from model import stimulus
from model.measure import (MeasurementError, align_latency, endpoint_error_lsb, ramp_codes,
                           read_codes, read_table, wake_time)

LATENCIES = range(2, 9)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    stim = stimulus.read()
    table = read_table(run / "ramp.txt")

    period = 1 / stim["clock_hz"]
    clock = stim["clock_delay_ns"] * 1e-9
    release = clock + stim["ramp_pd_ns"] * 1e-9
    instants = np.arange(clock + stim["read_delay_ns"] * 1e-9, table["time"][-1], period)
    codes, valid = read_codes(table, instants, vdd)

    # period k holds the sampling edge at clock + k period + sample delay
    hold_end = release + stim["ramp_hold_ns"] * 1e-9
    first_step = int(round((hold_end - clock) / period))
    expected = ramp_codes(int(stim["ramp_first_code"]), int(stim["ramp_code_spacing"]),
                          int(stim["ramp_steps"]))
    latency = align_latency(codes, first_step, expected, LATENCIES)
    steps = slice(first_step + latency, first_step + latency + expected.size)
    if not np.all(valid[steps]):
        raise MeasurementError("a ramp code is not flagged valid")

    held = (instants > release) & (instants < hold_end + latency * period)
    wake = wake_time(instants[held], codes[held], valid[held], release)

    np.savetxt(run / "ramp_codes.txt", codes[steps], fmt="%d")
    print(f"pipeline latency {latency} periods")
    print(f"wake_us = {wake * 1e6:.4f}")
    print(f"max_error_lsb = {endpoint_error_lsb(codes[steps]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"post_ramp: {error}", file=sys.stderr)
        sys.exit(1)
