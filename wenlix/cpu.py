import atexit
import resource
import sys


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
