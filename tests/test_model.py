import json
from pathlib import Path

import numpy as np
import pytest

from golvec import loop, model

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_mean_code_at_four_tenths(binary, tmp_path):
    params = model.ideal()
    full_scale = loop.Loop().full_scale
    result = model.run(binary, params, tmp_path, 400, {"kind": "dc", "level_v": 0.4 * full_scale})
    assert loop.to_fs(result["codes"][16:]).mean() == pytest.approx(0.4, abs=0.01)
    assert result["forced"].sum() == 0


@pytest.mark.parametrize("level", [-0.8, 0.4])
def test_agrees_with_sampled_loop(binary, tmp_path, level):
    reference = loop.Loop()
    vin = level * reference.full_scale
    codes = loop.run(reference, np.full(200, vin))
    result = model.run(binary, model.ideal(), tmp_path, 200, {"kind": "dc", "level_v": vin})
    assert np.array_equal(result["codes"], codes)


def test_words_count_the_code(binary, tmp_path):
    result = model.run(binary, model.ideal(), tmp_path, 100, {"kind": "dc", "level_v": 0.05})
    ones = [bin(word).count("1") for word in result["words"]]
    assert ones == list(result["codes"])


def test_guard_breaks_beat_lock(binary, tmp_path):
    params = model.ideal()
    for guard, settles in ((False, False), (True, True)):
        result = model.run(binary, params, tmp_path, 200, {"kind": "dc", "level_v": 0.0},
                           guard=guard, start={"v_cf": 0.07})
        tail = result["codes"][-64:]
        assert (tail.max() - tail.min() <= 2) == settles


def test_nominal_case_reads(binary, tmp_path):
    params = json.loads((CASES / "model_tt_nominal.json").read_text())
    result = model.run(binary, params, tmp_path, 300, {"kind": "dc", "level_v": -0.1})
    assert loop.to_fs(result["codes"][44:300]).mean() == pytest.approx(-0.5, abs=0.02)


def test_bad_parameters_raise(binary, tmp_path):
    params = model.ideal()
    params["i_sink_a"] = params["i_sink_a"][:15]
    with pytest.raises(ValueError):
        model.run(binary, params, tmp_path, 10, {"kind": "dc", "level_v": 0.0})
    with pytest.raises(ValueError):
        model.run(binary, model.ideal(), tmp_path, 10, {"kind": "ramp"})
