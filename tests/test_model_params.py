from pathlib import Path

import pytest

import model_params
from model_params import ParameterError

CASES = Path(__file__).resolve().parent / "cases"


def complete():
    parameters = {}
    for key, kind in model_params.layout().items():
        if kind == "name":
            parameters[key] = "tt"
        elif kind == "integer":
            parameters[key] = 1
        elif kind == "scalar":
            parameters[key] = 2.5
        elif kind == "vector":
            parameters[key] = [0.0, 0.125, -0.5]
        else:
            parameters[key] = [0.25 * j for j in range(kind)]
    return parameters


def test_round_trip(tmp_path):
    parameters = complete()
    parameters["slicer_de_offset_mv"] = -3.75
    parameters["pi_mon_rise_ps"] = [400.0 + 15.5 * j for j in range(64)]
    path = model_params.write(tmp_path / "p.txt", parameters, comment="made by a test")
    back = model_params.read(path)
    assert back == parameters
    text = path.read_text()
    assert "pulse_long_through 3 0 0.125 -0.5\n" in text
    assert "\nthr_mv 0 0.25 " in text


def test_hand_written_case_reads():
    parameters = model_params.read(CASES / "model_params_simple.txt")
    assert parameters["pulse_dt_ps"] == 25
    assert len(parameters["slicer_mon_trim_mv"]) == 63
    assert parameters["thr_mv"][0] == -160
    assert parameters["monitor_lag_cycles"] == 1


def test_unit_stuck_to_a_value_fails():
    with pytest.raises(ParameterError, match="slicer_noise_mv"):
        model_params.read(CASES / "model_params_garbled.txt")


def test_missing_key_fails_on_write_and_read(tmp_path):
    parameters = complete()
    del parameters["deser_t_div_ps"]
    with pytest.raises(ParameterError, match="deser_t_div_ps"):
        model_params.write(tmp_path / "p.txt", parameters)
    text = model_params.write(tmp_path / "q.txt", complete()).read_text()
    (tmp_path / "r.txt").write_text("".join(line + "\n" for line in text.splitlines()
                                            if not line.startswith("deser_t_div_ps")))
    with pytest.raises(ParameterError, match="deser_t_div_ps"):
        model_params.read(tmp_path / "r.txt")


def test_wrong_counts_fail(tmp_path):
    parameters = complete()
    parameters["slicer_do_trim_mv"] = [0.0] * 64
    with pytest.raises(ParameterError, match="slicer_do_trim_mv"):
        model_params.write(tmp_path / "p.txt", parameters)
    text = model_params.write(tmp_path / "q.txt", complete()).read_text()
    (tmp_path / "r.txt").write_text(text.replace("pulse_short_fext2 3 ", "pulse_short_fext2 4 "))
    with pytest.raises(ParameterError, match="pulse_short_fext2"):
        model_params.read(tmp_path / "r.txt")


def test_repeated_and_unknown_keys_fail(tmp_path):
    text = model_params.write(tmp_path / "q.txt", complete()).read_text()
    (tmp_path / "r.txt").write_text(text + "ctle_vsat_mv 300\n")
    with pytest.raises(ParameterError, match="twice"):
        model_params.read(tmp_path / "r.txt")
    (tmp_path / "s.txt").write_text(text + "ctle_vsat 300\n")
    with pytest.raises(ParameterError, match="unknown"):
        model_params.read(tmp_path / "s.txt")


def test_value_that_is_not_finite_fails(tmp_path):
    parameters = complete()
    parameters["ctle_long_delay_ps"] = float("nan")
    with pytest.raises(ParameterError, match="ctle_long_delay_ps"):
        model_params.write(tmp_path / "p.txt", parameters)
