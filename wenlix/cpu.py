import atexit
import os
import resource
import sys

YIELD_NICENESS = 10


def spent_minutes():
    """CPU minutes of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return seconds / 60


def report_at_exit():
    """Print cpu_minutes when the bench ends, also when it stops early."""
    def report():
        print(f"cpu_minutes = {spent_minutes():.2f}", flush=True)
        sys.stdout.flush()
    atexit.register(report)


def yield_to_the_loop():
    """Run this bench and its children below the typical loop point's priority.

    The loop point is sign-off's longest run and ends its wall time; the benches beside it
    take what CPU it leaves. Only the wall time moves, never a figure.
    """
    os.nice(YIELD_NICENESS)
