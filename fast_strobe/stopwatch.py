"""Time a stage: the one helper the generators and the compiler use for their per-stage seconds."""
from __future__ import annotations

import time
from functools import partial
from typing import Callable


def timed(times: dict, name: str, f: Callable, ndigits: int | None = None):
    """Run f(), store its wall time (s, rounded to `ndigits` if given) under times[name], return its result."""
    t0 = time.perf_counter()
    r = f()
    dt = time.perf_counter() - t0
    times[name] = dt if ndigits is None else round(dt, ndigits)
    return r


def into(times: dict, ndigits: int | None = None) -> Callable:
    """timed() bound to one dict: `timed = stopwatch.into(times, 2); r = timed("lvs", run_lvs)`."""
    return partial(timed, times, ndigits=ndigits)
