import numpy as np
import pytest

from arntrack import offset_copies
from arntrack.measure import MeasureError


def waves(ends):
    """Accumulators that settle at known thresholds in the last cycle."""
    time = np.linspace(0, offset_copies.stop_ns() * 1e-9, 2001)
    data = {"time": time}
    for copy, end in enumerate(ends):
        data[f"v(split{copy})"] = end * np.clip(time / (time[-1] - 1e-9), 0, 1)
    return data


def test_thresholds_come_back_in_order():
    ends = [0.004, -0.011, 0.0]
    assert offset_copies.offsets(waves(ends), copies=3) == pytest.approx(ends, abs=1e-6)
    assert offset_copies.offsets(waves(ends[::-1]), copies=3) == pytest.approx(ends[::-1], abs=1e-6)


def test_missing_copy_raises():
    with pytest.raises(MeasureError):
        offset_copies.offsets(waves([0.001]), copies=2)


def test_threshold_at_the_range_end_fails():
    assert list(offset_copies.check([0.01, -0.02])) == [0.01, -0.02]
    with pytest.raises(MeasureError):
        offset_copies.check([0.01, 0.125])
    with pytest.raises(MeasureError):
        offset_copies.check([0.01])


def test_deck_has_a_search_per_copy():
    text = offset_copies.deck("header.spice", "cells.spice", "bench.spice", -40, 1.62, copies=3)
    assert text.count(" sense_amp\n") == 3
    assert ".temp -40" in text
    assert f".tran 20p {offset_copies.stop_ns():.3f}n" in text


def test_deck_lowers_one_bitline_a_read():
    text = offset_copies.deck("header.spice", "cells.spice", "bench.spice", 125, 1.62, copies=2)
    sources = [line for line in text.splitlines() if line.startswith(("bbl", "bblb"))]
    assert len(sources) == 4
    assert "bbl0 blsrc0 0 v = {vdd} - v(ramp)*max(-v(split0), 0)" in sources
    assert "bblb0 blbsrc0 0 v = {vdd} - v(ramp)*max(v(split0), 0)" in sources
    assert f"pulse(0 1 0.2n 0.8n 0.2n 2.6n {offset_copies.CYCLE_NS}n)" in text
    assert offset_copies.CYCLE_NS == 20.0
