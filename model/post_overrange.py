# ==============================================================================
# post_overrange.py  codes of the adc_overrange run against the clipped quantiser
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from model import stimulus
from model.measure import MeasurementError, clipped_sine_error_lsb, read_codes, read_table

# The code read 60 ns into period k holds the sample taken at the end of
# period k - 6, five periods before the clock edge that starts period k.
LATENCY_PERIODS = 6


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    stim = stimulus.read()
    table = read_table(run / "overrange.txt")

    codes, valid = read_codes(table, stimulus.read_instants(stim, table["time"][-1]), vdd)

    samples = int(stim["overrange_samples"])
    if codes.size < samples or not np.all(valid[-samples:]):
        raise MeasurementError(f"fewer than {samples} valid codes at the end of the run")
    record = codes[-samples:]
    np.savetxt(run / "overrange_codes.txt", record, fmt="%d")

    # stimulus phase_deg holds at the sample of period 0
    amplitude = stim["amplitude_v"] * 10 ** (stim["overrange_db"] / 20)
    cycles = stim["signal_bin"] / stim["samples"]
    first_sample = codes.size - samples - LATENCY_PERIODS
    phase = (stim["phase_deg"] + 360 * cycles * first_sample) % 360
    error = clipped_sine_error_lsb(record, cycles, amplitude, phase)
    print(f"max_error_lsb = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"post_overrange: {error}", file=sys.stderr)
        sys.exit(1)
