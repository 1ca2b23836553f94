import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# The project's rule: no test is skipped or expected to fail; a shortfall stands
# in TARGETS.md and nowhere else.  Any skipped, xfailed or xpassed test (marked,
# called, or skipped at collection) turns the session into a failure.
_NOT_RUN = []


def pytest_collectreport(report):
    if report.skipped:
        _NOT_RUN.append(f"{report.nodeid}: skipped at collection")


def pytest_runtest_logreport(report):
    if hasattr(report, "wasxfail"):
        _NOT_RUN.append(f"{report.nodeid}: xfail")
    elif report.skipped:
        _NOT_RUN.append(f"{report.nodeid}: skipped")


def pytest_sessionfinish(session, exitstatus):
    if _NOT_RUN:
        print("\nredly: tests may not be skipped or xfailed (a shortfall goes in targets.toml):")
        for n in _NOT_RUN:
            print(f"  {n}")
        session.exitstatus = 1
