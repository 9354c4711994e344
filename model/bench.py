# ==============================================================================
# bench.py  model bench: block runs, then the model's SNDR
# ==============================================================================
import os
import sys
from pathlib import Path

from model import blocks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    waveform = folder / "frontend.txt"
    blocks.run_ngspice(blocks.frontend_deck(header, netlist, vdd, waveform), folder, "frontend")
    result = blocks.frontend_parameters(waveform, vdd)
    for name, value in result.items():
        print(name, value)


if __name__ == "__main__":
    try:
        main()
    except blocks.BlockError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
