"""Independent model runs spread over worker processes."""

import os
from concurrent.futures import ProcessPoolExecutor


def workers():
    """Process count from MODEL_WORKERS, 1 where it is not set."""
    text = os.environ.get("MODEL_WORKERS", "1")
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"MODEL_WORKERS must be a positive integer, not {text!r}") from None
    if count < 1:
        raise ValueError(f"MODEL_WORKERS must be a positive integer, not {text!r}")
    return count


def starmap(function, jobs):
    """function(*arguments) for each job, in the order of the jobs.

    Each run is deterministic in its own arguments (its seed among them), so a run in a
    worker process gives exactly what it gives in this one."""
    jobs = [tuple(job) for job in jobs]
    count = min(workers(), len(jobs))
    if count <= 1:
        return [function(*job) for job in jobs]
    with ProcessPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(function, *job) for job in jobs]
        return [future.result() for future in futures]
