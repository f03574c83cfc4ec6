"""Squarer duty recovery after a step of XI's DC, from the waveform that the squarer_step deck writes."""

import os
from pathlib import Path

import numpy as np

from . import measure, spice

LOW_PCT = 40.0
HIGH_PCT = 60.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not log.is_file():
        raise spice.SimulationError(f"{log} does not exist")
    found = spice.check(log.read_text(), ["step_s", "period_s", "level_v", "shift_v", "xi_shift_v"])
    # a step that never reached xi would pass as a quick recovery
    if abs(found["xi_shift_v"] - found["shift_v"]) > 0.1 * abs(found["shift_v"]):
        raise spice.SimulationError(f"xi moved by {found['xi_shift_v']:.4g} V, not by the step of {found['shift_v']:.4g} V")
    time, (clk,) = spice.read_table(folder / "squarer_step_wave.txt", 1)
    recovery = measure.recovery_time(time, clk, found["level_v"] / 2, found["step_s"], found["period_s"],
                                     LOW_PCT, HIGH_PCT)
    print(f"recovery_ms = {recovery * 1e3:.6g}")
    _, ends, duties = measure.cycle_duties(time, clk, found["level_v"] / 2)
    after = duties[ends > found["step_s"]]
    if len(after):
        print(f"worst_duty_pct = {after[np.argmax(np.abs(after - 50))]:.4g}")


if __name__ == "__main__":
    spice.command("recovery", main)
