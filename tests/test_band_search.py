import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import block_figures  # noqa: E402
import deck  # noqa: E402
import osc  # noqa: E402


def band_result(number):
    middle = 2.0e9 + 0.25e9 * number
    return dict(freq=np.array([middle - 0.2e9, middle, middle + 0.2e9]), amplitude=np.full(3, 0.25),
                common=np.full(3, 0.5))


def serial_search(target):
    low, high = 0, len(osc.BANDS) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if band_result(middle)["freq"][1] > target:
            high = middle
        else:
            low = middle
    return low, high


@pytest.fixture
def counted(monkeypatch):
    record = dict(running=0, most=0, bands=[], failing=None)
    lock = threading.Lock()

    def measure_band(folder, number, slowest):
        with lock:
            record["running"] += 1
            record["most"] = max(record["most"], record["running"])
            record["bands"].append(number)
        time.sleep(0.01)
        with lock:
            record["running"] -= 1
        if number == record["failing"]:
            raise osc.TooSlow(1e9)
        return band_result(number)

    monkeypatch.setattr(osc, "measure_band", measure_band)
    return record


@pytest.mark.parametrize("target", [2.3e9, 3.1e9, 4.0e9, 4.9e9, 5.2e9])
def test_band_search_ahead_picks_the_band_of_the_bisection(tmp_path, counted, target):
    bands = block_figures.Bands(tmp_path)
    point = bands.search(target)
    low, high = serial_search(target)
    expected = min((abs(band_result(number)["freq"][1] - target), number) for number in (low, high))[1]
    assert point["band"] == expected
    assert counted["most"] <= deck.WORKERS
    assert {low, high} <= set(bands.results)


def test_a_failed_band_run_ahead_is_left_unrun(tmp_path, counted):
    counted["failing"] = 13
    bands = block_figures.Bands(tmp_path)
    bands.ahead(7, 15, 1e9)
    assert 13 in counted["bands"] and 13 not in bands.results
    with pytest.raises(osc.TooSlow):
        bands.band(13, 1e9)
