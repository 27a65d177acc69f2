import dataclasses
import json

import numpy as np
import pytest

from ctb import ramp
from ctb.model import Part
from tests.test_model import CROSSING, synthetic


def run_folder(tmp_path, parts):
    for number, part in enumerate(parts, start=1):
        folder = tmp_path / "spec" / "model" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        part.save(folder / "parameters.json")
    (tmp_path / "report.json").write_text("{}\n")
    return tmp_path


def three_temperatures(part):
    condition = part.at(27.0)
    conditions = tuple(dataclasses.replace(condition, temp=temp) for temp in ramp.TEMPS)
    return Part(part.code_p, part.code_n, conditions)


def test_identical_parts_give_the_crossover_twelfth(tmp_path):
    part = three_temperatures(synthetic(1.2, 0.0))
    parts = ramp.sample_parts(run_folder(tmp_path, [part] * ramp.MIN_SAMPLES))
    levels, worst, beyond = ramp.run_ramp(parts, count=5)

    assert levels.size == ramp.LEVELS and levels[0] == pytest.approx(0.2) and levels[-1] == pytest.approx(4.8)
    for errors in worst:
        assert errors.max() == pytest.approx(0.1, abs=0.003)
        assert levels[int(np.argmax(errors))] == pytest.approx(CROSSING, abs=0.01)
    assert list(beyond) == [0, 0, 0]


@pytest.mark.parametrize("first, second", [(3.0, -2.0), (-2.0, 3.0)])
def test_spread_reaches_the_worst_part(tmp_path, first, second):
    parts = [three_temperatures(synthetic(first, 0.5))] * 6 + [three_temperatures(synthetic(second, 0.5))] * 6
    _, worst, _ = ramp.run_ramp(ramp.sample_parts(run_folder(tmp_path, parts)), count=40)
    alone = [three_temperatures(synthetic(value, 0.5)).error_mv(np.linspace(0.2, 4.8, ramp.LEVELS))
             for value in (first, second)]
    assert worst[0].max() >= 0.8 * max(np.abs(errors).max() for errors in alone)


def test_same_seed_same_record(tmp_path):
    parts = ramp.sample_parts(run_folder(tmp_path, [three_temperatures(synthetic(1.0 + 0.1 * n, -0.5))
                                                    for n in range(ramp.MIN_SAMPLES)]))
    first = ramp.run_ramp(parts, count=8)[1]
    again = ramp.run_ramp(parts, count=8)[1]
    assert np.array_equal(first, again)


def test_too_few_samples_fail(tmp_path):
    folder = run_folder(tmp_path, [three_temperatures(synthetic(1.2, 0.0))] * (ramp.MIN_SAMPLES - 1))
    with pytest.raises(ramp.RampError, match="fewer than"):
        ramp.sample_parts(folder)


def test_missing_temperature_fails(tmp_path):
    with pytest.raises(ramp.RampError, match="not at"):
        ramp.sample_parts(run_folder(tmp_path, [synthetic(1.2, 0.0)] * ramp.MIN_SAMPLES))


def test_garbled_sample_fails(tmp_path):
    folder = run_folder(tmp_path, [three_temperatures(synthetic(1.2, 0.0))] * ramp.MIN_SAMPLES)
    path = folder / "spec" / "model" / "tt_sample_3" / "parameters.json"
    record = json.loads(path.read_text())
    del record["conditions"][1]["split_p"]
    path.write_text(json.dumps(record))
    with pytest.raises(ramp.RampError, match="split_p"):
        ramp.sample_parts(folder)
