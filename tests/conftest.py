"""tests/conftest.py -- shared fixtures of Vaskel's tests.

What it is: the helpers every test file uses:
  ROOT, BUILD      the repository and its build folder (make's B)
  N                the numbers of tech/vaskel.tcl (flow/vnumbers.py)
  run(cmd, cwd)    a command with stdin closed; returns CompletedProcess
  make_var, make_cmd, last_line   a Makefile variable as make evaluates it;
                   make -s with a build folder; a run's last non-empty line
  repo_copy        a fixture: a fresh copy of the tracked tree in tmp_path,
                   with patch(name) to apply a damaged copy from tests/cases/,
                   take_build() to start from the main build (timestamps
                   kept, so make remakes only what a change reaches),
                   changed_files() (the tree files that differ from ROOT's)
                   and gates_reading(files) (the gates whose prerequisites,
                   followed through make's own database, reach those files)
  unmet marker     @pytest.mark.unmet("row text"): a case the project does not
                   meet yet.  It runs; a failure is written as a row of the
                   unmet list (build/unmet/tests.txt) and does not fail CI.
  fault marker     @pytest.mark.fault("name"): the test of one of the
                   specification's planted faults (names in flow/unmet_rows.txt).
                   The name goes into the JUnit results (property "fault") that
                   tests/run.py writes; the unmet list clears a fault's row only
                   when a test carrying its name ran and passed in that run.
What it is not: a place for checks; each gate lives in flow/ or char/.
"""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# where the kit and the flow are when the environment does not say (the Makefile's defaults)
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "sky130A")
os.environ.setdefault("FLOW_HOME", "/opt/orfs/flow")
BUILD = os.environ.get("VASKEL_BUILD", os.path.join(ROOT, "build"))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import vnumbers  # noqa: E402

N = vnumbers.load()
CASES = os.path.join(ROOT, "tests", "cases")
UNMET_FILE = os.path.join(BUILD, "unmet", "tests.txt")


def run(cmd, cwd=ROOT, env=None, timeout=None):
    e = dict(os.environ)
    if env:
        e.update(env)
    return subprocess.run(cmd, cwd=cwd, env=e, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=timeout,
                          shell=isinstance(cmd, str))


def make_var(name, cwd=ROOT):
    """A variable of the Makefile, as make itself evaluates it."""
    res = run(["make", "-s", "--no-print-directory", "--eval", "print-var-%: ; @echo $($*)",
               f"print-var-{name}"], cwd=cwd)
    if res.returncode != 0:
        raise RuntimeError(f"make could not print {name}: {res.stdout}{res.stderr}")
    return res.stdout.split()


def make_cmd(*targets, b=BUILD, cwd=ROOT):
    """make -s with the build folder b, in the tree cwd."""
    return run(["make", "-s", f"B={b}", *targets], cwd=cwd)


def last_line(res):
    lines = [ln for ln in res.stdout.splitlines() if ln.strip()]
    return lines[-1] if lines else ""


def tracked_files():
    res = run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"])
    if res.returncode != 0:
        raise RuntimeError("git ls-files failed: " + res.stderr)
    return [f for f in res.stdout.split("\0") if f]


class RepoCopy:
    def __init__(self, path):
        self.path = path
        for f in tracked_files():
            src = os.path.join(ROOT, f)
            if not os.path.isfile(src):
                continue
            dst = os.path.join(path, f)
            os.makedirs(os.path.dirname(dst), exist_ok=True)
            shutil.copy2(src, dst)

    def patch(self, name):
        """Apply tests/cases/<name> (a deliberate test bug) to this copy."""
        p = os.path.join(CASES, name)
        res = run(["patch", "-p1", "--batch", "--forward", "-i", p], cwd=self.path)
        if res.returncode != 0:
            raise RuntimeError(f"patch {name} did not apply: {res.stdout}{res.stderr}")
        return res

    def take_build(self, src=BUILD):
        """Copy the main build into this copy's build folder, every file's
        timestamp kept, so that make remakes only what a later change reaches.
        Text files that name the main tree get the copy's path instead (their
        timestamps kept too), so no step of the copy reads the main tree's
        files; a binary file that names it is an error, not a silent leak."""
        dst = os.path.join(self.path, "build")
        if os.path.exists(dst):
            raise RuntimeError(f"{dst} exists: take_build comes before any make in the copy")
        if not os.path.isdir(src):
            raise RuntimeError(f"no main build {src} to start from (make prereqs first)")
        shutil.copytree(src, dst, symlinks=True, copy_function=shutil.copy2)
        old, new = ROOT.encode(), self.path.encode()
        for d, _, files in os.walk(dst):
            for f in files:
                p = os.path.join(d, f)
                if os.path.islink(p):
                    if os.readlink(p).startswith(ROOT):
                        raise RuntimeError(f"{p}: a link into the main tree")
                    continue
                with open(p, "rb") as fh:
                    data = fh.read()
                if old not in data:
                    continue
                if b"\0" in data:
                    raise RuntimeError(f"{p}: a binary file that names the main tree {ROOT}")
                st = os.stat(p)
                with open(p, "wb") as fh:
                    fh.write(data.replace(old, new))
                os.utime(p, ns=(st.st_atime_ns, st.st_mtime_ns))
        return dst

    def changed_files(self):
        """Tree files (relative paths) whose content differs from ROOT's, or that
        exist on one side only; the build folder is not part of the tree."""
        out = set()
        for f in tracked_files():
            a, b = os.path.join(ROOT, f), os.path.join(self.path, f)
            if not os.path.isfile(a):
                continue
            if not os.path.isfile(b) or open(a, "rb").read() != open(b, "rb").read():
                out.add(f)
        for d, dirs, files in os.walk(self.path):
            dirs[:] = [x for x in dirs if not (d == self.path and x in ("build", ".git"))]
            for f in files:
                rel = os.path.relpath(os.path.join(d, f), self.path)
                if not os.path.exists(os.path.join(ROOT, rel)) and not rel.endswith((".orig", ".rej")):
                    out.add(rel)
        return out

    def make_database(self, targets):
        """{file: set(prerequisites)} from make's own database (make -p) of a dry
        run of the targets in this copy.  $(MAKE) stands for `true`, so that a
        recipe that calls a sub-make (the block's flow) runs nothing even under
        -n.  Paths are relative to the copy where they lie inside it."""
        res = run(["make", "-p", "-n", "MAKE=true", f"B={self.path}/build", *targets], cwd=self.path)
        if res.returncode != 0:
            raise RuntimeError(f"make -p -n failed: {res.stdout[-2000:]}{res.stderr[-2000:]}")
        text = res.stdout
        if "\n# Files\n" not in text:
            raise RuntimeError("make -p printed no Files section")
        files = text.split("\n# Files\n", 1)[1].split("\n# files hash-table stats", 1)[0]
        pre = self.path + os.sep
        rel = lambda p: p[len(pre):] if p.startswith(pre) else p  # noqa: E731
        graph = {}
        for ln in files.splitlines():
            if not ln or ln[0] in "#\t " or ":" not in ln or ln.startswith((".", "define ")):
                continue
            head, _, deps = ln.partition(":")
            if deps.startswith("="):       # a variable, not a rule
                continue
            deps = deps.lstrip(":&").replace("|", " ")
            for tgt in head.split():
                graph.setdefault(rel(tgt), set()).update(rel(d) for d in deps.split())
        return graph

    def gates_reading(self, files, gates):
        """The gates (make targets) whose prerequisites, followed transitively
        through make's database, include one of the files."""
        graph = self.make_database(gates)
        files = set(files)
        out = []
        for g in gates:
            if g not in graph:
                raise RuntimeError(f"make's database has no target {g}")
            seen, todo = set(), [g]
            while todo:
                x = todo.pop()
                if x in seen:
                    continue
                seen.add(x)
                todo.extend(graph.get(x, ()))
            if seen & files:
                out.append(g)
        return out

    def make(self, *targets, env=None, timeout=None):
        return run(["make", "-s", f"B={self.path}/build", *targets], cwd=self.path, env=env, timeout=timeout)

    def file(self, rel):
        return os.path.join(self.path, rel)


@pytest.fixture
def repo_copy(tmp_path):
    return RepoCopy(str(tmp_path / "repo"))


def pytest_configure(config):
    config.addinivalue_line("markers", "unmet(row): a case not yet met; its failure is a row of the unmet list")
    config.addinivalue_line("markers", "fault(name): the test of a planted fault of the specification")


@pytest.fixture(autouse=True)
def _fault_property(request, record_property):
    """Write each fault marker's name into the JUnit results, for the unmet list."""
    for m in request.node.iter_markers("fault"):
        if len(m.args) != 1 or not isinstance(m.args[0], str):
            raise RuntimeError(f"{request.node.nodeid}: fault marker takes one name")
        # an unmet test's failure is reported as a pass: it cannot clear a fault's row
        if request.node.get_closest_marker("unmet") is not None:
            raise RuntimeError(f"{request.node.nodeid}: a fault test cannot be marked unmet")
        record_property("fault", m.args[0])


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    m = item.get_closest_marker("unmet")
    if m is None or rep.when != "call":
        return
    if rep.failed:
        os.makedirs(os.path.dirname(UNMET_FILE), exist_ok=True)
        with open(UNMET_FILE, "a") as f:
            f.write(f"test {item.nodeid}: {m.args[0] if m.args else ''}\n")
        rep.outcome = "passed"
        rep.sections.append(("unmet", "failed; written to the unmet list"))


# The longest tests, collected first: pytest-xdist's loadgroup scheduling hands
# out work in collection order, a unit or two ahead per worker, so a test
# started first runs beside the rest instead of after it.  On 2 cores (CI) the
# first took 560 to 710 s of a 780 to 910 s test run when it was collected in
# file order (CI runs of 646ea47, 37ae64a and 2e876e6).  Order only: every
# test still runs.
LONGEST_FIRST = ("tests/test_cells_faults.py::test_w_just_past_tolerance_caught_by_lvs_alone",
                 "tests/test_cells_faults.py::test_ports_swapped_caught_by_lvs_alone",
                 "tests/test_block_faults.py::test_tap_distance_past_caught_by_block_flow")


def pytest_collection_modifyitems(config, items):
    rank = {n: k for k, n in enumerate(LONGEST_FIRST)}
    items.sort(key=lambda it: rank.get(it.nodeid, len(rank)))   # stable: the rest keep their order
