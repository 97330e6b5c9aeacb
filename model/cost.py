"""CPU and wall time of a bench, ngspice runs included."""

import resource
import time

STARTED = time.monotonic()


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report():
    """Lines for the bench's log: CPU and wall seconds since the module was loaded."""
    return [f"cpu_s = {cpu_seconds():.1f}", f"wall_s = {time.monotonic() - STARTED:.1f}"]
