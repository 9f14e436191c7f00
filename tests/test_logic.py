import numpy as np
import pytest

from measure import logic
from measure.run import MeasureError

BELOW = [[False] * 7] * 3
RELEASE = 2.0e-6
CODES = [(0.0, 0x2A5), (14.40e-6, 0x15A)]
STOP = logic.edge(128, RELEASE)


def waveforms(samples, step=5e-9, vdd=1.2):
    """Levels that hold each sample's state from a little before it to the next."""
    time = np.arange(0, samples[-1][0] + 20e-9, step)
    waves = {name: np.zeros_like(time) for name in logic.SIGNALS}
    for at, _, state in samples:
        window = time >= at - 20e-9
        for name in logic.SIGNALS:
            waves[name][window] = vdd * state[name]
    return time, waves


def test_sequence_length_and_phases():
    clocks, trims = logic.sequence(BELOW)
    assert len(clocks) == 120
    assert trims == (31, 31, 31)
    assert [clock["cmp_en"] for clock in clocks].index(0) == 119
    az = [clock["az"] for clock in clocks]
    assert az[:2] == [1, 1] and az[2] == 0
    assert az[25:49] == [1] * 24 and az[49] == 0
    assert az[72:96] == [1] * 24 and sum(az) == 50
    strobes = [n for n, clock in enumerate(clocks) if clock["strobe"]]
    assert strobes[:7] == [6, 10, 14, 18, 22, 23, 24]
    assert len(strobes) == 21


def test_halves_only_in_own_trials():
    clocks, _ = logic.sequence(BELOW)
    low = {branch: [n for n, clock in enumerate(clocks) if not clock[f"h{branch}"]]
           for branch in logic.BRANCHES}
    assert low[8] == list(range(3, 25))
    assert low[9] == list(range(50, 72))
    assert low[10] == list(range(97, 119))


def test_reference_and_trial_codes():
    clocks, _ = logic.sequence(BELOW)
    bits = lambda clock: sum(clock[f"b{bit}"] << (bit - 1) for bit in range(1, 11))
    assert bits(clocks[0]) == 0x7F and clocks[0]["term"] == 1
    assert bits(clocks[3]) == 0x80 and clocks[3]["term"] == 0
    assert bits(clocks[30]) == 0xFF and clocks[30]["term"] == 1
    assert bits(clocks[60]) == 0x100
    assert bits(clocks[80]) == 0x1FF and bits(clocks[100]) == 0x200
    assert bits(clocks[119]) == 0


def test_search_answers_set_the_trim():
    # above on the first trial only: 16 is cleared and the rest kept
    first_only = [True] + [False] * 6
    _, trims = logic.sequence([first_only, [True] * 7, BELOW[0]])
    assert trims == (15, 0, 31)


@pytest.mark.parametrize("votes, bit", [
    ((True, False, False), 1), ((False, False, True), 1), ((True, False, True), 0),
    ((False, True, True), 0),
])
def test_majority_of_the_fifth_trial(votes, bit):
    answers = [[False] * 4 + list(votes)] * 3
    _, trims = logic.sequence(answers)
    assert trims == (30 + bit,) * 3


def test_wrong_number_of_answers_fails():
    with pytest.raises(ValueError):
        logic.sequence([[False] * 6] * 3)
    with pytest.raises(ValueError):
        logic.sequence([[False] * 8] * 3)


def nominal():
    return {"r_unit": 8000.0, "r_a": (0.8797, 0.9708, 1.0168), "ron_high": 9.3, "ron_low": 11.5,
            "r_source": 1.0}


def test_nominal_ladder_finds_mid_code():
    answers, inputs = logic.answers_of(logic.ladder_for(nominal()))
    _, trims = logic.sequence(answers)
    assert trims == (16, 16, 16)
    # the first trial of each branch sits about a quarter LSB below its reference
    assert all(-0.3 < inputs[n] < -0.2 for n in (0, 7, 14))


def test_weight_errors_move_the_trim_both_ways():
    heavy = dict(nominal(), r_a=(0.80, 0.970, 1.017))
    light = dict(nominal(), r_a=(0.95, 0.970, 1.017))
    _, heavy_trims = logic.sequence(logic.answers_of(logic.ladder_for(heavy))[0])
    _, light_trims = logic.sequence(logic.answers_of(logic.ladder_for(light))[0])
    assert heavy_trims[0] < 16 < light_trims[0]


@pytest.mark.parametrize("small, smaller", [(7, 14), (14, 7)])
def test_disturbance_reaches_its_decision(small, smaller):
    # move two decisions close to zero without changing them, in both orders
    ladder = logic.ladder_for(nominal())
    _, clean = logic.answers_of(ladder)
    added = [0.0] * 21
    for decision, left in ((small, 0.02), (smaller, 0.01)):
        added[decision] = -clean[decision] + np.sign(clean[decision]) * left
    _, moved = logic.answers_of(ladder, [added[0:7], added[7:14], added[14:21]])
    assert abs(moved[small]) == pytest.approx(0.02)
    assert abs(moved[smaller]) == pytest.approx(0.01)
    assert min(abs(value) for value in moved) == pytest.approx(0.01)


def test_clean_run_has_no_failure():
    samples, _ = logic.expected_samples([RELEASE], [None], BELOW, CODES, STOP)
    time, waves = waveforms(samples)
    assert logic.compare(time, waves, samples, 1.2) == []


def test_done_shows_through_the_code_register():
    samples, _ = logic.expected_samples([RELEASE], [None], BELOW, CODES, STOP)
    states = {label: state for _, label, state in samples}
    bits = lambda state: sum(state[f"b{bit}"] << (bit - 1) for bit in range(1, 11))
    assert bits(states["release at 2.00 us, clock 120 low"]) == 0
    assert bits(states["release at 2.00 us, clock 121 low"]) == 0x2A5
    assert bits(states["release at 2.00 us, clock 127 low"]) == 0x15A


def test_half_left_low_is_named():
    samples, _ = logic.expected_samples([RELEASE], [None], BELOW, CODES, STOP)
    time, waves = waveforms(samples)
    after = time > logic.edge(25, RELEASE)
    waves["h8"][after] = 0.0
    failures = logic.compare(time, waves, samples, 1.2)
    assert failures and all(": h8 is 0, expected 1" in failure for failure in failures)
    assert len(failures) == 2 * (128 - 25)


def test_mid_level_is_a_failure():
    samples, _ = logic.expected_samples([RELEASE], [None], BELOW, CODES, STOP)
    time, waves = waveforms(samples)
    waves["az"][:] = 0.6
    failures = logic.compare(time, waves, samples, 1.2)
    assert len(failures) == len(samples)
    assert "az is invalid" in failures[0]


def test_reset_during_calibration_restarts():
    interrupt = logic.edge(60, RELEASE) + 30e-9
    again = interrupt + 3e-6
    samples, _ = logic.expected_samples([RELEASE, again], [interrupt, None], BELOW,
                                        [(0.0, 0)], logic.edge(10, again))
    reset = logic.reset_state()
    held = [state for at, _, state in samples if interrupt < at < again]
    assert len(held) == 60 and all(state == reset for state in held)
    restarted = [label for at, label, _ in samples if at > again]
    assert restarted[0] == f"release at {again * 1e6:.2f} us, clock 0 low"


def test_clock_count():
    time = np.linspace(0, 20e-6, 20001)
    fall = logic.edge(119, RELEASE) + 0.3e-9
    wave = np.where(time < fall, 1.2, 0.0)
    assert logic.clock_count(time, wave, 1.2, RELEASE) == 120
    wave = np.where(time < fall + logic.CLOCK, 1.2, 0.0)
    assert logic.clock_count(time, wave, 1.2, RELEASE) == 121
    assert logic.clock_count(time, np.full_like(time, 1.2), 1.2, RELEASE) is None


def test_waveform_file(tmp_path):
    names = ["time"] + [f"v({name})" for name in logic.SIGNALS]
    path = tmp_path / "logic.dat"
    data = np.column_stack([np.arange(3) * 1e-9] + [np.full(3, 1.2)] * len(logic.SIGNALS))
    np.savetxt(path, data, header=" ".join(names), comments="")
    time, waves = logic.read_waveforms(path)
    assert waves["b10"][1] == pytest.approx(1.2)


@pytest.mark.parametrize("drop", ["h9", "time"])
def test_garbled_waveform_file_fails(tmp_path, drop):
    names = ["time"] + [f"v({name})" for name in logic.SIGNALS if name != drop]
    path = tmp_path / "logic.dat"
    data = np.column_stack([np.arange(3) * 1e-9] + [np.full(3, 1.2)] * (len(names) - 1))
    np.savetxt(path, data, header=" ".join(names), comments="")
    if drop == "time":
        path.write_text(path.read_text().replace("time", "x", 1))
    with pytest.raises(MeasureError):
        logic.read_waveforms(path)


def test_empty_waveform_file_fails(tmp_path):
    path = tmp_path / "logic.dat"
    path.write_text("")
    with pytest.raises(MeasureError):
        logic.read_waveforms(path)


def reset_log(unknown=(), checks=334, edges=logic.RESET_EDGES,
              conversion=logic.RESET_CONVERSION_CLOCKS):
    lines = [f"unknown: {name} at 15350.001 ns, outputs {'x' * 33}" for name in unknown]
    lines += [f"checks = {checks}", f"clock_edges = {edges}", f"conversion_clocks = {conversion}",
              f"unknown_outputs = {len(unknown)}",
              "reset_test.sv:109: $finish called at 16975000 (1ps)"]
    return "\n".join(lines) + "\n"


def test_reset_log():
    assert logic.reset_unknowns(reset_log()) == 0
    assert logic.reset_unknowns(reset_log(["bits[0]", "bits[9]", "done"])) == 3


@pytest.mark.parametrize("text", [
    reset_log().replace("unknown_outputs = 0", "unknown_outputs = none"),
    reset_log().replace("unknown_outputs = 0\n", ""),
    reset_log().replace("clock_edges", "clock edges"),
    reset_log() + "checks = 334\n",
    reset_log(["bits[0]"]).replace("at 15350.001 ns", "at 15350 ns"),
    reset_log(["bits[0]"]).replace("unknown_outputs = 1", "unknown_outputs = 0"),
    reset_log(["bits[0]", "bits[0]"]),
    reset_log(checks=logic.RESET_EDGES - 1),
    reset_log(edges=logic.RESET_EDGES - 2),
    reset_log(conversion=0),
    "",
])
def test_short_or_garbled_reset_log_fails(text):
    with pytest.raises(MeasureError):
        logic.reset_unknowns(text)
