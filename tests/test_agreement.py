import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from measure import agreement  # noqa: E402
import synthetic_loop  # noqa: E402

LIMIT = 0.2


@pytest.fixture(scope="module")
def records():
    return {
        "nominal": synthetic_loop.phase_step(),
        "gain_high": synthetic_loop.phase_step(kvco=625e6),
        "pump_high": synthetic_loop.phase_step(icp=250e-6),
        "no_lag": synthetic_loop.phase_step(cvar=0),
        "gain_near": synthetic_loop.phase_step(kvco=525e6),
    }


# KNOWN ANSWERS
def test_record_against_itself(records):
    result = agreement.compare(records["nominal"], records["nominal"])
    assert result["agreement"] == 0
    assert set(result["parts"]) == {"kick", "ramp", "gain", "lag", "phase"}


def test_gain_and_lag_recovered(records):
    result = agreement.compare(records["nominal"], records["nominal"])
    gain, _ = result["gain"]
    lag, _ = result["lag"]
    assert gain == pytest.approx(500e6, rel=0.02)
    # 5 kohm into 1.2 pF, slowed a little by the filter's own R3 and C3
    assert lag == pytest.approx(6.0e-9, rel=0.1)


def test_close_model_passes(records):
    result = agreement.compare(records["gain_near"], records["nominal"])
    assert 0.03 < result["agreement"] < 0.07
    assert result["worst"] == "gain"


# MISSES
@pytest.mark.parametrize("model, transistor", [("gain_high", "nominal"), ("nominal", "gain_high")])
def test_loop_gain_error_fails_in_both_orders(records, model, transistor):
    result = agreement.compare(records[model], records[transistor])
    assert result["agreement"] > LIMIT
    assert result["worst"] == "gain"


def test_pump_error_fails_on_the_kick(records):
    result = agreement.compare(records["pump_high"], records["nominal"])
    assert result["agreement"] > LIMIT
    assert result["parts"]["kick"] == pytest.approx(0.25, abs=0.02)


def test_missing_lag_fails(records):
    result = agreement.compare(records["no_lag"], records["nominal"])
    assert result["agreement"] > LIMIT
    assert result["worst"] == "lag"
    assert result["lag"][0] < 0.1 * result["lag"][1]


def test_swapped_edges_fail(records):
    swapped = dict(records["nominal"])
    swapped["ref_edges"], swapped["fb_edges"] = swapped["fb_edges"], swapped["ref_edges"]
    result = agreement.compare(swapped, records["nominal"])
    assert result["parts"]["phase"] == pytest.approx(2.0, abs=0.05)


def test_swapped_vectors_fail(records):
    swapped = dict(records["nominal"])
    swapped["vctrl"] = 1.2 - swapped["vctrl"]
    with pytest.raises(ValueError):
        agreement.compare(swapped, records["nominal"])


# GARBLED RECORDS
def garbled(record, change):
    copy = {key: (value.copy() if isinstance(value, np.ndarray) else value)
            for key, value in record.items()}
    change(copy)
    return copy


@pytest.mark.parametrize("change", [
    lambda record: record.pop("vctrl"),
    lambda record: record.pop("enable"),
    lambda record: record["vctrl"].__setitem__(100, np.nan),
    lambda record: record["time"].__setitem__(100, record["time"][99]),
    lambda record: record.update(vctrl=record["vctrl"][:-5]),
    lambda record: record.update(ref_edges=record["ref_edges"][:4]),
    lambda record: record.update(fb_edges=record["fb_edges"][::-1]),
], ids=["no_vctrl", "no_enable", "nan", "time_stalls", "short_vctrl", "few_edges", "edges_backwards"])
def test_garbled_model_fails(records, change):
    with pytest.raises(ValueError):
        agreement.compare(garbled(records["nominal"], change), records["nominal"])


def test_garbled_transistor_fails(records):
    broken = garbled(records["nominal"], lambda record: record.pop("fb_edges"))
    with pytest.raises(ValueError):
        agreement.compare(records["nominal"], broken)


def test_short_model_fails(records):
    short = synthetic_loop.phase_step(cycles=20)
    with pytest.raises(ValueError):
        agreement.compare(short, records["nominal"])
