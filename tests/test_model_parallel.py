import time

import pytest

from model import parallel


def slow_square(value, delay):
    time.sleep(delay)
    return value * value


def test_results_keep_the_order_of_the_jobs(monkeypatch):
    monkeypatch.setenv("MODEL_WORKERS", "2")
    # the first job ends last
    jobs = [(3, 0.3), (-2, 0.0), (5, 0.1)]
    assert parallel.starmap(slow_square, jobs) == [9, 4, 25]


def test_one_worker_runs_in_this_process(monkeypatch):
    monkeypatch.delenv("MODEL_WORKERS", raising=False)
    seen = []
    assert parallel.starmap(lambda value: seen.append(value) or value + 1, [(1,), (2,)]) == [2, 3]
    assert seen == [1, 2]


@pytest.mark.parametrize("text", ["0", "-1", "two", ""])
def test_a_bad_worker_count_fails(monkeypatch, text):
    monkeypatch.setenv("MODEL_WORKERS", text)
    with pytest.raises(ValueError):
        parallel.starmap(slow_square, [(1, 0)])


def test_a_failed_run_fails(monkeypatch):
    monkeypatch.setenv("MODEL_WORKERS", "2")
    with pytest.raises(TypeError):
        parallel.starmap(slow_square, [(1, 0), ("x", 0)])
