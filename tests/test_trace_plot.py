"""The training trace's reader: a result without its trace, or with a short or ragged one, fails."""

import json
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "logic"))
import trace_plot  # noqa: E402

COLS = ["words", "k", "te", "to", "cal", "up"]


def write(tmp_path, **kw):
    r = {"trace_columns": COLS, "trace": {"0": [[4 * i, i % 64, 16, 16, int(i < 5), int(i > 15)]
                                                for i in range(20)]}, "pw_code": 9, "lanes_up": 15,
         "train_time_us": 73.7, "bad_lane": 5}
    r.update(kw)
    p = tmp_path / "logic_result.json"
    p.write_text(json.dumps(r))
    return p


def test_trace_columns_read_back(tmp_path):
    trace, r = trace_plot.load_trace(write(tmp_path))
    assert trace[0]["words"][3] == 12 and trace[0]["k"][3] == 3 and trace[0]["cal"][:6] == [1] * 5 + [0]


@pytest.mark.parametrize("change", [dict(trace={}), dict(trace_columns=COLS[::-1]),
                                    dict(trace={"0": [[0, 1, 2, 3, 4, 5]] * 5}),
                                    dict(trace={"0": [[0, 1, 2, 3, 4]] * 20})])
def test_missing_short_or_ragged_trace_fails(tmp_path, change):
    with pytest.raises(ValueError):
        trace_plot.load_trace(write(tmp_path, **change))
