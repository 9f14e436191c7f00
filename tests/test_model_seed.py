import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import seed  # noqa: E402


def test_buffer_fit_recovers_offset_and_curve(tmp_path):
    level = np.arange(0.1, 0.3 + 1e-9, seed.BUFFER_STEP)
    x = level - 0.2
    out = level - 150e-6 + 0.002 * x - 0.01 * x**2 + 0.3 * x**3
    np.savetxt(tmp_path / "buffer.txt", np.column_stack([level, out]))
    buffer, error = seed.buffer_parameters(tmp_path / "buffer.txt")
    assert buffer["offset"] == pytest.approx(-150e-6, abs=1e-9)
    assert buffer["gain_error"] == pytest.approx(0.002, abs=1e-7)
    assert buffer["curve2"] == pytest.approx(-0.01, abs=1e-6)
    assert buffer["curve3"] == pytest.approx(0.3, abs=1e-4)
    assert error < 1e-9


def test_buffer_sweep_with_wrong_steps_fails(tmp_path):
    level = np.linspace(0.1, 0.3, 20)
    np.savetxt(tmp_path / "buffer.txt", np.column_stack([level, level]))
    with pytest.raises(seed.SimulationError, match="steps"):
        seed.buffer_parameters(tmp_path / "buffer.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises((seed.SimulationError, ValueError)):
        seed.buffer_parameters(tmp_path / "empty.txt")


def test_states_flip_every_gate():
    first, second, _ = (seed.gate_levels(1.2, state) for state in seed.STATES)
    assert set(first) == set(second) and len(first) == 58
    assert all(first[port] + second[port] == pytest.approx(1.2) for port in first)
    assert first["b1"] == 1.2 and first["b2"] == 0.0 and first["b1b"] == 0.0


def test_switches_to_the_source_node_are_measured_with_their_branch_on():
    states = [seed.gate_levels(1.2, state) for state in seed.STATES]
    for k in (8, 9, 10):
        for j in range(5):
            index = seed.measuring_state(f"ron_high_t{k}_{j}", states)
            assert states[index][f"t{k}_{j}"] > 0 and states[index][f"b{k}"] > 0
        assert states[seed.measuring_state(f"ron_low_source{k}", states)][f"b{k}"] == 0
    assert states[seed.measuring_state("ron_low_b3", states)]["b3b"] > 0
    with pytest.raises(seed.SimulationError):
        seed.measuring_state("ron_high_t8_1", states[:2])


def test_parameters_average_resistors_and_take_the_conducting_switch():
    first = {seed.resistor_vector("x1").lower(): 8000.0, seed.resistor_vector("x2").lower(): 8010.0,
             seed.switch_vector("x3").lower(): 0.1, seed.switch_vector("x4").lower(): 1e-9}
    second = {seed.resistor_vector("x1").lower(): 8002.0, seed.resistor_vector("x2").lower(): 8012.0,
              seed.switch_vector("x3").lower(): 1e-9, seed.switch_vector("x4").lower(): 0.08}
    states = [{"b1": 1.2, "b1b": 0.0}, {"b1": 0.0, "b1b": 1.2}]
    parameters = seed.ladder_parameters({"r_leg1": ["x1", "x2"]},
                                        {"ron_high_b1": ("x3", "b1"), "ron_low_b1": ("x4", "b1b")},
                                        [first, second], states)
    assert parameters["r_leg1"] == pytest.approx(16012.0)
    assert parameters["ron_high_b1"] == pytest.approx(10.0)
    assert parameters["ron_low_b1"] == pytest.approx(12.5)
    del second[seed.resistor_vector("x2").lower()]
    with pytest.raises(seed.SimulationError, match="x2"):
        seed.ladder_parameters({"r_leg1": ["x1", "x2"]}, {}, [first, second], states)


def test_read_vectors(tmp_path):
    path = tmp_path / "core.txt"
    path.write_text("@n.xcore.x7.nr1[r_dc] = 8.012e+03\n@n.xcore.x4.nsg13_lv_nmos[gds] = 9.1e-02\n")
    values = seed.read_vectors(path)
    assert values["@n.xcore.x7.nr1[r_dc]"] == pytest.approx(8012.0)
    path.write_text("@n.xcore.x7.nr1[r_dc] = nan\n")
    with pytest.raises(seed.SimulationError):
        seed.read_vectors(path)
    path.write_text("Error: no such vector\n")
    with pytest.raises(seed.SimulationError, match="cannot read"):
        seed.read_vectors(path)
