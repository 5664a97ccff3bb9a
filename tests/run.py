"""tests/run.py -- the test command's runner: every gate and every test of the tests.

What it is: runs pytest over tests/ on a few workers (each test that builds
works in its own copy of the repository), prints the unmet list (make unmet),
and ends with the line `N passed, N failed`.  Exits 1 if any test failed or
if pytest or the unmet list could not run.  The unmet list is given this
run's JUnit results (a fault's row clears only on its tests passing here)
and, under .ci/run (VASKEL_CI_START), the wall time so far and the cores.
What it is not: a gate; the gates are make targets, run by tests/test_gates.py.
usage: python3 tests/run.py [pytest args...]
"""
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.environ.get("VASKEL_BUILD", os.path.join(ROOT, "build"))


def main(extra):
    os.makedirs(os.path.join(BUILD, "unmet"), exist_ok=True)
    # rows that tests write are made anew on every run
    stale = os.path.join(BUILD, "unmet", "tests.txt")
    if os.path.exists(stale):
        os.remove(stale)
    cores = len(os.sched_getaffinity(0))  # the cores this run may use, as nproc counts them
    workers = max(1, min(4, cores))
    junit = os.path.join(BUILD, "tests.xml")
    # the unmet list reads this run's results: an earlier run's must not stand in
    if os.path.exists(junit):
        os.remove(junit)
    cmd = [sys.executable, "-m", "pytest", "-q", "-n", str(workers), "-p", "xdist", "--dist", "loadgroup",
           f"--junitxml={junit}", "-o", "junit_family=xunit2"] + extra
    print("run:", " ".join(cmd), flush=True)
    rc = subprocess.call(cmd, cwd=ROOT, stdin=subprocess.DEVNULL)
    passed = failed = 0
    try:
        for case in ET.parse(junit).getroot().iter("testcase"):
            if case.find("failure") is not None or case.find("error") is not None:
                failed += 1
            elif case.find("skipped") is not None:
                # no test is skipped in this project; a skip counts as a failure
                failed += 1
            else:
                passed += 1
    except (OSError, ET.ParseError) as e:
        print(f"run: FAIL no readable pytest results ({e})")
        failed += 1
    if rc not in (0, 1):
        print(f"run: FAIL pytest exited {rc}")
        failed += 1
    # the unmet list gets this run's test results (its fault rows clear only on
    # tests that passed here) and, under .ci/run, CI's wall time so far
    # (without readable results no fault row clears, and the list is still printed)
    args = ["--tests", junit] if os.path.isfile(junit) and os.path.getsize(junit) > 0 else []
    start = os.environ.get("VASKEL_CI_START")
    if start:
        args += ["--ci-seconds", str(int(time.time()) - int(start)), "--ci-cores", str(cores)]
    print("\n---- the unmet list (make unmet) ----", flush=True)
    u = subprocess.call(["make", "-s", "unmet", "UNMET_ARGS=" + " ".join(args)], cwd=ROOT,
                        stdin=subprocess.DEVNULL)
    if u != 0:
        print("run: FAIL the unmet list could not be printed")
        failed += 1
    if start:
        print(f"ci: wall time {int(time.time()) - int(start)} s on {cores} cores")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
