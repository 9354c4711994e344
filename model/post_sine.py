# ==============================================================================
# post_sine.py  SNDR of the adc_sine run
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from model import reference_error, stimulus
from model.measure import MeasurementError, read_table, sndr_db


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    stim = stimulus.read()
    table = read_table(run / "sine.txt")

    record = stimulus.final_record(table, stim, vdd)
    np.savetxt(run / "sine_codes.txt", record, fmt="%d")
    print(f"sndr_db = {sndr_db(record, int(stim['signal_bin'])):.3f}")

    samples = int(stim["samples"])
    period = 1 / stim["clock_hz"]
    first = (stim["clock_delay_ns"] + stim["sample_delay_ns"]) * 1e-9
    start = first + (stim["warmup_periods"] + 0.5) * period
    error = reference_error.from_table(read_table(run / "references.txt"), vdd, start, samples)
    print(f"ref_error_mv = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"post_sine: {error}", file=sys.stderr)
        sys.exit(1)
