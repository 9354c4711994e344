# ==============================================================================
# post_sine.py  SNDR of the adc_sine run
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from model import stimulus
from model.measure import MeasurementError, read_table, sndr_db


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    stim = stimulus.read()
    table = read_table(run / "sine.txt")

    record = stimulus.final_record(table, stim, vdd)
    np.savetxt(run / "sine_codes.txt", record, fmt="%d")
    print(f"sndr_db = {sndr_db(record, int(stim['signal_bin'])):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"post_sine: {error}", file=sys.stderr)
        sys.exit(1)
