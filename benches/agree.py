"""Model against transistors at the model's own trim codes, same corner and seed."""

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
import transistors  # noqa: E402
from measure.calibrate import CODE_FILE, read_codes  # noqa: E402
from measure.run import MeasureError, emit  # noqa: E402

LADDER = os.path.join(ROOT, "spice", "pamlad.sp")


def measure():
    setting = sample_run.Setting(os.environ)
    codes = sorted({code for _, code in read_codes(CODE_FILE)} | {0, 511, 512, 1023})
    ladder, _, _ = sample_run.core_parameters(setting, with_buffer=False)
    trims, _ = sample_run.calibrate(setting, ladder)
    model = sample_run.ramps(setting, ladder, {}, {"after": trims}, node="n10")["after"]

    results = os.path.join(setting.folder, "ladder_levels.txt")
    if os.path.exists(results):
        os.remove(results)
    deck = transistors.ladder_deck(setting.header, setting.netlist, LADDER, trims, codes,
                                   setting.vdd, setting.vrefh, setting.vrefl)
    sample_run.simulate(setting, "ladder", deck)
    measured = transistors.read_levels(results, codes)
    figures = transistors.agreement({code: float(model[code]) for code in codes}, measured)
    figures |= {f"trim{k}": trims[k] for k in network.TRIMMED}
    with open(os.path.join(setting.folder, "agree.json"), "w") as handle:
        json.dump({"corner": setting.corner, "seed": setting.seed, "figures": figures,
                   "model": {code: float(model[code]) for code in codes}, "transistors": measured}, handle, indent=1)
    return figures


if __name__ == "__main__":
    try:
        emit(measure())
    except (MeasureError, OSError, ValueError, seed.SimulationError, network.NetlistError,
            calibration.CalibrationError, linearity.LinearityError, transistors.TransistorError) as error:
        print(f"agree failed: {error}", file=sys.stderr)
        sys.exit(1)
