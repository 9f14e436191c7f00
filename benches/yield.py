"""Linearity of the model at one corner and seed, before and after its calibration through the RTL."""

import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "model")]
import calibration  # noqa: E402
import sample_run  # noqa: E402
import linearity  # noqa: E402
import network  # noqa: E402
import seed  # noqa: E402
from measure.run import MeasureError, emit  # noqa: E402

UNTRIMMED = {k: 16 for k in network.TRIMMED}


def measure():
    watch = sample_run.Stopwatch()
    setting = sample_run.Setting(os.environ)
    ladder, buffer, fit_error = sample_run.core_parameters(setting)
    watch.lap("core")
    trims, _ = sample_run.calibrate(setting, ladder)
    watch.lap("calibration")
    levels = sample_run.ramps(setting, ladder, buffer, {"before": UNTRIMMED, "after": trims})
    watch.lap("ramp")
    figures = linearity.yield_figures(levels["before"], levels["after"])
    figures |= {f"trim{k}": trims[k] for k in network.TRIMMED}
    figures["buffer_fit_lsb"] = fit_error / calibration.LSB_NOMINAL
    with open(os.path.join(setting.folder, "yield.json"), "w") as handle:
        json.dump({"corner": setting.corner, "seed": setting.seed, "figures": figures, "seconds": watch.laps,
                   "ladder": ladder, "buffer": buffer}, handle, indent=1)
    with open(os.path.join(setting.folder, "levels.txt"), "w") as handle:
        for code, (low, high) in enumerate(zip(levels["before"], levels["after"])):
            handle.write(f"{code} {low:.9e} {high:.9e}\n")
    print("seconds: " + ", ".join(f"{name} {value:.2f}" for name, value in watch.laps.items()), file=sys.stderr)
    return figures


if __name__ == "__main__":
    try:
        emit(measure())
    except (MeasureError, OSError, ValueError, seed.SimulationError, network.NetlistError,
            calibration.CalibrationError, linearity.LinearityError) as error:
        print(f"yield failed: {error}", file=sys.stderr)
        sys.exit(1)
