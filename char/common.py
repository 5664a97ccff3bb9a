"""char/common.py -- what the characteriser, the Liberty writer and the gates share.

What it is: the corner set-up read from tech/vaskel.tcl, the cell list of
char/cells.json, readers of a cell's LEF (SIZE, pins) and of the .subckt line
of its extracted netlist, an ngspice runner (one session per call, one thread,
fails on any error line) and a reader of ngspice's binary raw files.
What it is not: a measurement.  The independent bench of the arc-check
(char/arc_check.py) uses none of the measuring code of char/characterise.py.
"""
import json
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))
import vnumbers  # noqa: E402


class CharError(RuntimeError):
    """Anything that stops a figure from being measured; never a pass."""


def numbers():
    return vnumbers.load()


def corners(N=None):
    N = N or numbers()
    return N.l("corners")


def corner(name, N=None):
    """The corner's process section, temperature, supply and Liberty name."""
    N = N or numbers()
    return {
        "name": name,
        "process": N.s(f"corner.{name}.process"),
        "temp": N.f(f"corner.{name}.temp"),
        "vdd": N.f(f"corner.{name}.vdd"),
        "lib": N.s(f"corner.{name}.lib"),
    }


def models(N=None):
    N = N or numbers()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    path = os.path.join(pdk_root, pdk, N.s("char.models"))
    if not os.path.isfile(path):
        raise CharError(f"model library {path} not found")
    return path


def spinit_path():
    """The kit's ngspice start-up file that goes with the combined models."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    return os.path.join(pdk_root, pdk, "libs.tech", "combined", "spinit")


def cells_spec():
    with open(os.path.join(HERE, "cells.json")) as f:
        d = json.load(f)
    return {k: v for k, v in d.items() if not k.startswith("_")}


def extraction_kind(N=None):
    N = N or numbers()
    kind = N.s("char.extraction")
    if kind not in NETLIST_OF:
        raise CharError(f"char extraction is {kind!r}; it must be one of {', '.join(NETLIST_OF)}")
    return kind


# the netlist of each `char extraction` kind: build/ext/<cell>.<this>.spice
NETLIST_OF = {"cap": "sim", "rc": "rc", "rc1": "rc1"}


def netlist_path(build, cell, kind):
    return os.path.join(build, "ext", f"{cell}.{NETLIST_OF[kind]}.spice")


def extraction_status(path):
    """(ok, line) of one extraction run's status file (the Makefile's step 3
    writes "ok ..." or "FAIL ..."): ok only on a first line that starts
    with "ok "; an empty file is not ok.  A file that cannot be read raises
    CharError: the Makefile always writes one, so its absence is a broken
    build, not a failed extraction."""
    try:
        with open(path) as f:
            line = f.readline().strip()
    except OSError as e:
        raise CharError(f"no status file {path} ({e.strerror})")
    return line.startswith("ok "), line or f"empty status file {path}"


def subckt_ports(path, cell):
    """Port names of `.subckt <cell> ...` in an extracted netlist, in order."""
    if not os.path.isfile(path):
        raise CharError(f"netlist {path} not found")
    text = open(path).read().replace("\n+", " ")
    for ln in text.splitlines():
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            ports = [p for p in w[2:] if "=" not in p]
            if not ports:
                raise CharError(f"{path}: .subckt {cell} has no ports")
            return ports
    raise CharError(f"{path}: no .subckt {cell}")


def read_lef(path, cell):
    """SIZE (w, h) in um and {pin: (direction, use)} of one MACRO."""
    if not os.path.isfile(path):
        raise CharError(f"LEF {path} not found")
    text = open(path).read()
    m = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (re.escape(cell), re.escape(cell)),
                  text, re.S | re.M)
    if not m:
        raise CharError(f"{path}: no MACRO {cell}")
    body = m.group(1)
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
    if not s:
        raise CharError(f"{path}: MACRO {cell} has no SIZE")
    pins = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
        d = re.search(r"DIRECTION\s+(\w+)\s*;", pm.group(2))
        u = re.search(r"USE\s+(\w+)\s*;", pm.group(2))
        if not d or not u:
            raise CharError(f"{path}: pin {pm.group(1)} of {cell} lacks DIRECTION or USE")
        pins[pm.group(1)] = (d.group(1).upper(), u.group(1).upper())
    if not pins:
        raise CharError(f"{path}: MACRO {cell} has no PIN")
    return (float(s.group(1)), float(s.group(2))), pins


def git_rev():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    rev = r.stdout.strip() if r.returncode == 0 else "unknown"
    d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if d.returncode != 0:
        return rev + " (state of the tree not read)"
    return rev + (" with uncommitted changes" if d.stdout.strip() else "")


# ngspice prints these on a failed analysis while still exiting 0
_BAD = re.compile(r"(?i)(\berror\b|aborted|timestep too small|singular matrix|"
                  r"no such vector|could not find|unknown subckt|can't find|not found)")


def run_ngspice(deck_text, folder, name="deck"):
    """Run one ngspice session in batch mode in `folder`; return its log text.

    One thread (num_threads in .spiceinit and OMP_NUM_THREADS), the kit's
    spinit lines, stdin closed.  A non-zero exit or any error line fails."""
    os.makedirs(folder, exist_ok=True)
    init = open(spinit_path()).read() if os.path.isfile(spinit_path()) else ""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(init + "\nset num_threads=1\n")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CharError("ngspice not found on PATH")
    log = r.stdout + r.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines() if _BAD.search(ln)]
    if r.returncode != 0 or bad:
        raise CharError(f"ngspice failed in {folder} (exit {r.returncode}): "
                        + "; ".join(bad[:5]))
    return log


def read_raw(path):
    """{vector name: numpy array} of an ngspice binary raw file (real data)."""
    if not os.path.isfile(path):
        raise CharError(f"raw file {path} not written")
    with open(path, "rb") as f:
        data = f.read()
    i = data.find(b"Binary:\n")
    if i < 0:
        raise CharError(f"{path}: not a binary raw file")
    names, nv, npts, invars = [], None, None, False
    for ln in data[:i].decode(errors="replace").splitlines():
        if ln.startswith("No. Variables:"):
            nv = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Flags:") and "complex" in ln:
            raise CharError(f"{path}: complex data")
        elif ln.startswith("Variables:"):
            invars = True
        elif invars and ln.startswith("\t"):
            names.append(ln.split("\t")[2].lower())
    if nv is None or npts is None or len(names) != nv:
        raise CharError(f"{path}: unparsed header")
    body = data[i + 8:]
    if len(body) < nv * npts * 8:
        raise CharError(f"{path}: {len(body)} bytes of data, {nv * npts * 8} expected")
    arr = np.frombuffer(body, dtype="<f8", count=nv * npts).reshape(npts, nv)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}
