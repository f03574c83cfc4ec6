"""Reference settling after the supply ramp, from the waveform that the refstart deck writes."""

import os
from pathlib import Path

from . import measure, spice


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not log.is_file():
        raise spice.SimulationError(f"{log} does not exist")
    found = spice.check(log.read_text(), ["iref_na", "ramp_end_s"])
    time, (current,) = spice.read_table(folder / "refstart_wave.txt", 1)
    try:
        settle = measure.settle_time(time, current, found["iref_na"] * 1e-9, 0.02, found["ramp_end_s"])
    except measure.NotSettled as error:
        # the run after the ramp is then only a lower bound, and far above the row's limit
        settle = time[-1] - found["ramp_end_s"]
        print(f"* the reference has not settled: {error}; settle_ms is the whole run after the ramp")
    print(f"settle_ms = {settle * 1e3:.6g}")


if __name__ == "__main__":
    spice.command("settle", main)
