from pathlib import Path

import pytest

from model import loop, params, parallel, spur

SLOW = Path(__file__).resolve().parent / "cases" / "params_logic_slow.json"
N = 23.99609375


@pytest.fixture(scope="module")
def spread():
    # LMS starts spread over one residue wrap, each a whole run of its own
    p = params.load(SLOW)
    lp = loop.Loop(p, N)
    mp = pytest.MonkeyPatch()
    mp.setenv("MODEL_WORKERS", "4")
    try:
        runs = parallel.starmap(spur.run_from, [(p, lp, spur.CONVERGE_CYCLES, spur.MEASURE_CYCLES, start)
                                                for start in range(0, 256, 32)])
        row = spur.figures(p, loops=[lp])
    finally:
        mp.undo()
    return runs, row


def test_starts_settle_into_different_dither_cycles(spread):
    runs, _ = spread
    assert runs[0].spur_dbc == pytest.approx(-38.93, abs=0.01)
    assert max(r.spur_dbc for r in runs) == pytest.approx(-36.26, abs=0.01)


def test_spur_row_is_the_worst_start(spread):
    runs, figures = spread
    worst = max(runs, key=lambda r: r.spur_dbc)
    assert figures.spur_dbc == pytest.approx(worst.spur_dbc, abs=1e-9)
    row = figures.worst
    assert row.starts == len(spur.starts(N)) and row.start in spur.starts(N)
    assert row.offset_hz == pytest.approx(worst.offset_hz)
    assert row.best_dbc <= runs[0].spur_dbc


def test_starts_cover_one_wrap():
    assert spur.starts(23.99609375) == list(range(0, 256, 256 // spur.STARTS))
    assert spur.starts(16.0625) == list(range(16))
    assert spur.starts(20.5) == [0, 1]
    assert spur.starts(20.0) == []
