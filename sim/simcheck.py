#!/usr/bin/env python3
#------------------------------------------------------------------------------
# sim/simcheck.py -- the gate `sim-check`: ngspice on the Magic-extracted
# netlist with parasitics against the Verilog model, at every corner.
#
# What it is:
#   run    for each cell with signal ports (logic, or a latch): the vectors
#          of sim/vectors/<cell>.vec go into the committed Verilog model
#          (Icarus, -DFUNCTIONAL) and, at each corner, into the extracted
#          netlist (one ngspice session per cell and corner; inputs ramp over
#          the datasheets' input transition and each output carries the
#          datasheets' load).  A row of the vectors changes one input at
#          most, so that the rows' order is the order of the changes (a
#          latch's D and CLK never change in one step).  At every stated
#          sample time the analogue output must lie above `sim high` x VDD
#          where the model gives 1 and below `sim low` x VDD where it gives 0.
#          For each cell without logic (no signal ports): the extracted ports
#          must be the schematic's, the netlist must hold no device, and with
#          every power port at VDD and every ground port at 0 (an operating
#          point at each corner, run even when a device was found) no supply
#          port may carry more than `sim dc_current_max`.  On a netlist of
#          capacitors only the current is 0: it fails only on a conducting
#          element (a stray device, a resistor between ports); sim/README.md.
#          With --ext-status (the Makefile), the status files of the cell's
#          capacitance and resistance extractions and of its rc1 netlist
#          (flow/rc_once.py) must say ok; a failure of any is a problem line
#          of this gate, and the cell is still simulated when the netlist it
#          reads was written.
#          Then it judges, as `judge` does.
#   judge  reads the sample files that `run` wrote (or any in that form) and
#          gives the verdict.  The verdict is code shared by both commands.
# What it is not: a timing check (char/ and verilog-check do timing), nor an
# LVS: it drives the extracted ports by name and fails on any port that is
# not the schematic's.
# Numbers come from tech/vaskel.tcl: corners, char point_slew/point_load/
# slew_lower/slew_upper/gmin/max_step/models, sim high/low/dc_current_max/
# guard_s.  The last line is `sim-check: PASS|FAIL ...`; exit 0 only on PASS.
#------------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))
import vnumbers  # noqa: E402
# the schematic's ports, and the reason a gate fails, read as the Verilog gate reads them
from verilog import Fail, read_cdl  # noqa: E402  (flow/verilog.py)

POWER = ("VPWR", "VPB")     # driven at VDD
GROUND = ("VGND", "VNB")    # driven at 0


#---- inputs ------------------------------------------------------------------------
def read_vectors(path, cell, ins, outs, ramp):
    """(inputs, outputs, rows[(t_in, {pin: 0/1}, t_sample)]) of a vector file."""
    if not os.path.isfile(path):
        raise Fail(f"{cell}: no vector file {path}")
    vin = vout = None
    rows = []
    for n, line in enumerate(open(path), 1):
        w = line.split("#", 1)[0].split()
        if not w:
            continue
        where = f"{path}:{n}"
        if w[0] == "inputs":
            vin = w[1:]
        elif w[0] == "outputs":
            vout = w[1:]
        else:
            if vin is None or vout is None:
                raise Fail(f"{where}: a row before the inputs and outputs lines")
            if len(w) != len(vin) + 2:
                raise Fail(f"{where}: unparsed row {line.strip()!r}: want t_in, {len(vin)} input values, t_sample")
            try:
                t_in, t_s = float(w[0]), float(w[-1])
            except ValueError:
                raise Fail(f"{where}: unparsed times in {line.strip()!r}")
            if any(x not in ("0", "1") for x in w[1:-1]):
                raise Fail(f"{where}: input values must be 0 or 1: {line.strip()!r}")
            rows.append((t_in, dict(zip(vin, (int(x) for x in w[1:-1]))), t_s, n))
    if vin is None or vout is None or not rows:
        raise Fail(f"{path}: needs an inputs line, an outputs line and at least one row")
    if sorted(vin) != sorted(ins) or sorted(vout) != sorted(outs):
        raise Fail(f"{path}: pins inputs {vin} outputs {vout}, the schematic's are inputs {ins} outputs {outs}")
    if rows[0][0] != 0.0:
        raise Fail(f"{path}: the first row must start at t_in 0 (the operating point)")
    # the order of the rows is the order of the input changes: a row changes
    # one input at most, so that a latch's data and enable never change in
    # the same step (a race whose outcome neither simulation states)
    for k in range(1, len(rows)):
        changed = [p for p in vin if rows[k][1][p] != rows[k - 1][1][p]]
        if len(changed) > 1:
            raise Fail(f"{path}:{rows[k][3]}: the row changes {' and '.join(changed)} at once; "
                       f"a row changes one input at most (the order of the rows is the order of the changes)")
    for k, (t_in, _, t_s, n) in enumerate(rows):
        t_next = rows[k + 1][0] if k + 1 < len(rows) else float("inf")
        if not (t_in + ramp <= t_s < t_next):
            raise Fail(f"{path}:{n}: t_sample {t_s} ns must lie after the input ramp ends "
                       f"({t_in + ramp:.4f} ns) and before the next row ({t_next} ns)")
    return vin, vout, [(a, b, c) for a, b, c, _ in rows]


def read_subckt(path, cell):
    """Ports of the extracted subcircuit and its devices (X, M, D, Q elements);
    capacitors and resistors are parasitics, any other element is unparsed."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise Fail(f"{cell}: no extracted netlist {path}")
    ports, devices, ends = None, [], False
    text = open(path).read()
    # join continuation lines
    lines = re.sub(r"\n\+", " ", text).split("\n")
    for n, line in enumerate(lines, 1):
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        k = w[0].lower()
        if k == ".subckt":
            if len(w) < 2 or w[1] != cell or ports is not None:
                raise Fail(f"{path}: unexpected .subckt line {line.strip()!r}")
            ports = w[2:]
        elif k == ".ends":
            ends = True
        elif ports is None or ends:
            raise Fail(f"{path}: line outside .subckt {cell}: {line.strip()!r}")
        elif k[0] in "xmdq":
            devices.append(w[0])
        elif k[0] not in "cr":   # coupling capacitors and extresist's resistors
            raise Fail(f"{path}: unparsed element {line.strip()!r}")
    if ports is None or not ends:
        raise Fail(f"{path}: no complete .subckt {cell} ... .ends")
    return ports, devices


#---- the Verilog model --------------------------------------------------------------
def verilog_expect(cell, vfile, vin, vout, rows, ramp, work):
    """{(k, pin): '0'|'1'|'x'|'z'} from the committed model under -DFUNCTIONAL."""
    if not os.path.isfile(vfile):
        raise Fail(f"{cell}: no Verilog model {vfile}")
    os.makedirs(work, exist_ok=True)
    L = ["`timescale 1ns / 1ps", "module tb;"]
    L += [f"    reg {p};" for p in vin]
    L += [f"    wire {p};" for p in vout]
    L.append(f"    {cell} dut ({', '.join(f'.{p}({p})' for p in vout + vin)});")
    # events in time order: inputs switch at their ramp's 50 % point
    ev = []
    for k, (t_in, vals, t_s) in enumerate(rows):
        ev.append((t_in + (ramp / 2 if k else 0.0), 0, k, vals))
        ev.append((t_s, 1, k, None))
    ev.sort(key=lambda e: (e[0], e[1]))
    L.append("    initial begin")
    t = 0.0
    for when, kind, k, vals in ev:
        if when > t:
            L.append(f"        #{when - t:.6f};")
            t = when
        if kind == 0:
            L += [f"        {p} = 1'b{v};" for p, v in vals.items()]
        else:
            L += [f"        $display(\"SAMPLE {k} {p} %b\", {p});" for p in vout]
    L += ["        $display(\"DONE\");", "        $finish;", "    end", "endmodule"]
    tb = os.path.join(work, "tb.v")
    open(tb, "w").write("\n".join(L) + "\n")
    vvp = os.path.join(work, "tb.vvp")
    r = subprocess.run(["iverilog", "-g2005", "-DFUNCTIONAL", "-o", vvp, vfile, tb],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise Fail(f"{cell}: the Verilog model does not compile with -DFUNCTIONAL: {r.stderr.strip()[:300]}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    open(os.path.join(work, "tb.log"), "w").write(r.stdout + r.stderr)
    got = {}
    for line in r.stdout.splitlines():
        w = line.split()
        if w[:1] == ["SAMPLE"] and len(w) == 4:
            got[(int(w[1]), w[2])] = w[3].lower()
    if r.returncode != 0 or "DONE" not in r.stdout.split():
        raise Fail(f"{cell}: the Verilog testbench did not finish (rc {r.returncode})")
    for k in range(len(rows)):
        for p in vout:
            if (k, p) not in got:
                raise Fail(f"{cell}: the Verilog testbench gave no sample {k} of {p}")
    return got


#---- ngspice ----------------------------------------------------------------------
def spice_num(x):
    return f"{x:.6g}"


def write_deck(path, N, corner, cell, netlist, sports, vin, vout, rows, ramp, logic):
    vdd = N.f(f"corner.{corner}.vdd")
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), N.s("char.models"))
    L = [f"* sim-check: {cell} at {corner} ({'vectors' if logic else 'operating point'}); written by sim/simcheck.py",
         f".lib \"{models}\" {N.s(f'corner.{corner}.process')}",
         f".include \"{netlist}\"",
         f".temp {N.s(f'corner.{corner}.temp')}",
         f".options gmin={N.s('char.gmin')}"]
    node = {}
    for p in sports:
        if p in POWER or p in GROUND:
            node[p] = f"p_{p.lower()}"
            L.append(f"V_{p} p_{p.lower()} 0 {spice_num(vdd if p in POWER else 0.0)}")
    for p in vin:
        node[p] = f"s_{p.lower()}"
        pts = [(0.0, rows[0][1][p])]
        for t_in, vals, _ in rows[1:]:
            if vals[p] != pts[-1][1]:
                pts += [(t_in, pts[-1][1]), (t_in + ramp, vals[p])]
        pwl = " ".join(f"{spice_num(t * 1e-9)} {spice_num(v * vdd)}" for t, v in pts)
        L.append(f"V_{p} s_{p.lower()} 0 PWL({pwl})")
    for p in vout:
        node[p] = f"s_{p.lower()}"
        L.append(f"C_{p} s_{p.lower()} 0 {spice_num(N.f('char.point_load') * 1e-12)}")
    L.append(f"XDUT {' '.join(node[p] for p in sports)} {cell}")
    L += [".control", "set noaskquit"]
    out = "samples.raw"
    L.append(f"echo \"BEGIN {cell} {corner}\" > {out}")
    if logic:
        tstop = rows[-1][2] + ramp
        L.append(f"tran {N.s('char.max_step')} {spice_num(tstop * 1e-9)} 0 {N.s('char.max_step')}")
        for k, (_, _, t_s) in enumerate(rows):
            for p in vout:
                m = f"s{k}_{p.lower()}"
                L.append(f"meas tran {m} find v({node[p]}) at={spice_num(t_s * 1e-9)}")
                L.append(f"echo \"SAMPLE {k} {p} $&{m}\" >> {out}")
    else:
        L.append("op")
        for p in sports:
            L.append(f"let c_{p.lower()} = v_{p.lower()}#branch")
            L.append(f"echo \"CURRENT {p} $&c_{p.lower()}\" >> {out}")
    L += [f"echo \"DONE\" >> {out}", "quit 0", ".endc", ".end"]
    open(path, "w").write("\n".join(L) + "\n")


def run_ngspice(rundir, N):
    """One session in its own folder, one thread; returns {key: value} or raises."""
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset rndseed=1\n")
    raw = os.path.join(rundir, "samples.raw")
    if os.path.exists(raw):
        os.remove(raw)
    guard = N.f("sim.guard_s")
    try:
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL, timeout=guard)
    except subprocess.TimeoutExpired:
        raise Fail(f"{rundir}: ngspice ran past the {guard:g} s guard (a hung run fails)")
    except FileNotFoundError:
        raise Fail("no ngspice on PATH")
    open(os.path.join(rundir, "ngspice.log"), "w").write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise Fail(f"{rundir}: ngspice exited with {r.returncode} (see ngspice.log)")
    errors = [ln.strip() for ln in (r.stdout + r.stderr).splitlines() if re.match(r"\s*error\b", ln, re.I)]
    if errors:
        raise Fail(f"{rundir}: ngspice reported {errors[0]!r} (see ngspice.log)")
    if not os.path.isfile(raw):
        raise Fail(f"{rundir}: ngspice wrote no samples")
    lines = open(raw).read().split("\n")
    if "DONE" not in lines:
        raise Fail(f"{rundir}: ngspice did not reach the end of its deck")
    vals = {}
    for ln in lines:
        w = ln.split()
        if not w or w[0] in ("BEGIN", "DONE"):
            continue
        try:
            if w[0] == "SAMPLE" and len(w) == 4:
                vals[("SAMPLE", int(w[1]), w[2])] = float(w[3])
                continue
            if w[0] == "CURRENT" and len(w) == 3:
                vals[("CURRENT", w[1])] = float(w[2])
                continue
        except ValueError:
            pass
        raise Fail(f"{rundir}: unparsed ngspice result {ln!r}")
    return vals


#---- one cell ---------------------------------------------------------------------
def prepare(cell, args, N, later):
    """Everything of a cell that does not depend on the corner.  Problems that
    do not keep the cell from being simulated go into `later`; the others raise."""
    pg = N.l("device.pg_pins")
    ports, dirs = read_cdl(os.path.join(args.cells_dir, cell, cell + ".cdl"), cell)
    ins = [p for p in ports if p not in pg and dirs.get(p) == "I"]
    outs = [p for p in ports if p not in pg and dirs.get(p) == "O"]
    if [p for p in ports if p not in pg and p not in ins + outs]:
        raise Fail(f"{cell}: a signal port is neither input nor output in its schematic")
    kind = N.s("char.extraction")
    suffix = {"cap": "sim", "rc": "rc", "rc1": "rc1"}.get(kind)
    if suffix is None:
        raise Fail(f"char extraction is {kind!r}, not cap, rc or rc1")
    netlist = os.path.abspath(os.path.join(args.ext_dir, f"{cell}.{suffix}.spice"))
    if args.ext_status:
        # the Makefile's extraction rules write one status file per Magic run
        for kind in ("sim", "rc", "rc1"):
            st = os.path.join(args.ext_dir, f"{cell}.{kind}.status")
            if not os.path.isfile(st):
                why = f"{cell}: no status of its {kind} extraction ({st})"
            else:
                line = (open(st).read().strip().splitlines() or [""])[0]
                why = None if line.startswith("ok ") else f"{cell}: the {kind} extraction failed: {line or 'empty status file'}"
            if why and kind == suffix:
                # the netlist simulated was not written; the capacitance
                # netlist's ports are still held to the schematic's when it was
                sim = os.path.join(args.ext_dir, f"{cell}.sim.spice")
                if suffix != "sim" and os.path.isfile(sim):
                    sports = read_subckt(sim, cell)[0]
                    if sorted(sports) != sorted(ports):
                        later.append(f"{cell}: extracted ports {sports} are not the schematic's {ports}")
                raise Fail(why)
            if why:
                later.append(why)
    sports, devices = read_subckt(netlist, cell)
    if sorted(sports) != sorted(ports):
        raise Fail(f"{cell}: extracted ports {sports} are not the schematic's {ports}")
    logic = bool(ins or outs)
    c = {"cell": cell, "netlist": netlist, "sports": sports, "logic": logic, "vin": [], "vout": [], "rows": []}
    if not logic:
        if devices:
            # a problem, and the cell is still simulated: a device across the
            # supplies then shows in the DC currents too
            later.append(f"{cell}: a cell without logic has devices in its extraction: {devices[:4]}")
        return c
    ramp = N.f("char.point_slew") / ((N.f("char.slew_upper") - N.f("char.slew_lower")) / 100.0)
    vin, vout, rows = read_vectors(os.path.join(args.vectors, cell + ".vec"), cell, ins, outs, ramp)
    expect = verilog_expect(cell, os.path.join(args.verilog_dir, cell, cell + ".v"), vin, vout, rows, ramp,
                            os.path.join(args.out, cell, "verilog"))
    c.update(vin=vin, vout=vout, rows=rows, ramp=ramp, expect=expect)
    return c


def simulate(c, corner, args, N):
    """One ngspice session; writes and returns the sample file's path."""
    rundir = os.path.join(args.out, c["cell"], corner)
    if os.path.isdir(rundir):
        shutil.rmtree(rundir)
    os.makedirs(rundir)
    write_deck(os.path.join(rundir, "deck.sp"), N, corner, c["cell"], c["netlist"], c["sports"],
               c["vin"], c["vout"], c["rows"], c.get("ramp", 0.0), c["logic"])
    vals = run_ngspice(rundir, N)
    vdd = N.f(f"corner.{corner}.vdd")
    L = [f"# sim-check samples of {c['cell']} at {corner}: written by sim/simcheck.py run",
         f"corner {corner} {vdd!r}"]
    if c["logic"]:
        for k, (t_in, vals_in, t_s) in enumerate(c["rows"]):
            for p in c["vout"]:
                if ("SAMPLE", k, p) not in vals:
                    raise Fail(f"{rundir}: ngspice gave no sample {k} of {p}")
                inputs = ",".join(f"{q}={vals_in[q]}" for q in c["vin"])
                L.append(f"sample {c['cell']} {k} {t_s!r} {inputs} {p} {c['expect'][(k, p)]} {vals[('SAMPLE', k, p)]!r}")
    else:
        for p in c["sports"]:
            if ("CURRENT", p) not in vals:
                raise Fail(f"{rundir}: ngspice gave no current of {p}")
            L.append(f"current {c['cell']} {p} {vals[('CURRENT', p)]!r}")
    path = os.path.join(rundir, "samples.txt")
    open(path, "w").write("\n".join(L) + "\n")
    return path


#---- the verdict --------------------------------------------------------------------
def judge(paths, N):
    """(lines, problems, summary) over sample files; each file is one corner."""
    hi, lo, imax = N.f("sim.high"), N.f("sim.low"), N.f("sim.dc_current_max")
    lines, errs = [], []
    least_high = greatest_low = greatest_i = None
    nsamp = nbad = 0
    corners = []
    for path in paths:
        if not os.path.isfile(path):
            errs.append(f"no sample file {path}")
            continue
        corner = vdd = None
        body = 0
        for n, ln in enumerate(open(path), 1):
            w = ln.split()
            if not w or w[0].startswith("#"):
                continue
            where = f"{path}:{n}"
            try:
                if w[0] == "corner" and len(w) == 3 and corner is None:
                    corner, vdd = w[1], float(w[2])
                    if vdd <= 0:
                        raise ValueError
                    corners.append(corner)
                    continue
                if corner is None:
                    raise ValueError
                if w[0] == "sample" and len(w) == 8:
                    cell, k, t, inputs, pin, exp, v = w[1], int(w[2]), float(w[3]), w[4], w[5], w[6], float(w[7])
                    body += 1
                    nsamp += 1
                    frac = v / vdd
                    tag = f"{cell} {corner} sample {k} t={t:g} ns {inputs}: {pin} model {exp}, ngspice {v:.6g} V ({frac:.6f} VDD)"
                    if exp == "1":
                        ok = frac > hi
                        if least_high is None or frac < least_high[0]:
                            least_high = (frac, f"{cell} {corner} sample {k}")
                    elif exp == "0":
                        ok = frac < lo
                        if greatest_low is None or frac > greatest_low[0]:
                            greatest_low = (frac, f"{cell} {corner} sample {k}")
                    else:
                        ok = False
                        tag += " (the model gives no 0 or 1)"
                    lines.append(f"{'ok  ' if ok else 'FAIL'} {tag}")
                    nbad += not ok
                    continue
                if w[0] == "current" and len(w) == 4:
                    cell, pin, i = w[1], w[2], abs(float(w[3]))
                    body += 1
                    ok = i <= imax
                    if greatest_i is None or i > greatest_i[0]:
                        greatest_i = (i, f"{cell} {corner} {pin}")
                    tag = f"{cell} {corner} DC: {pin} carries {i:.3e} A (limit {imax:g} A)"
                    lines.append(f"{'ok  ' if ok else 'FAIL'} {tag}")
                    nbad += not ok
                    continue
                raise ValueError
            except ValueError:
                errs.append(f"{where}: unparsed line {ln.strip()!r}")
        if corner is None or body == 0:
            errs.append(f"{path}: no corner line or no samples")
    summary = [f"{len(paths)} sessions at {','.join(sorted(set(corners))) or 'no corner'}, {nsamp} samples"]
    if nbad:
        errs.append(f"{nbad} samples or currents past their limits (lines marked FAIL); "
                    f"want above {hi:g} VDD for 1, below {lo:g} VDD for 0, at most {imax:g} A")
    if least_high:
        summary.append(f"least high {least_high[0]:.6f} VDD ({least_high[1]}; limit above {hi:g})")
    if greatest_low:
        summary.append(f"greatest low {greatest_low[0]:.6f} VDD ({greatest_low[1]}; limit below {lo:g})")
    if greatest_i:
        summary.append(f"greatest DC current {greatest_i[0]:.3e} A ({greatest_i[1]}; limit {imax:g} A)")
    return lines, errs, "; ".join(summary)


def report(lines, errs, summary, head=()):
    for ln in head:
        print(f"  {ln}")
    for ln in lines:
        print(f"  {ln}")
    for e in errs:
        print(f"  problem: {e}")
    if errs:
        print(f"sim-check: FAIL {len(errs)} problems; {summary}")
        return 1
    print(f"sim-check: PASS {summary}")
    return 0


def cmd_run(args, N):
    corners = args.corners or N.l("corners")
    os.makedirs(args.out, exist_ok=True)
    errs, head, cells = [], [], []
    for cell in args.cells:
        later = []
        try:
            c = prepare(cell, args, N, later)
            cells.append(c)
            if c["logic"]:
                for t_in, vals, t_s in c["rows"]:
                    head.append(f"vector {cell}: t_in {t_in:g} ns {' '.join(f'{p}={v}' for p, v in vals.items())}"
                                f" -> sample {','.join(c['vout'])} at {t_s:g} ns")
            else:
                head.append(f"DC {cell}: ports {' '.join(c['sports'])}; "
                            f"{' '.join(p for p in c['sports'] if p in POWER)} at VDD, "
                            f"{' '.join(p for p in c['sports'] if p in GROUND)} at 0; "
                            f"{'see the problems below' if later else 'no devices extracted'} (a netlist of "
                            f"capacitors only carries no DC current: the current shows a stray device or a "
                            f"resistor between ports)")
        except Fail as e:
            errs.append(str(e))
        errs += later
    jobs = [(c, k) for c in cells for k in corners]
    paths = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futs = {pool.submit(simulate, c, k, args, N): (c["cell"], k) for c, k in jobs}
        for fut in concurrent.futures.as_completed(futs):
            try:
                paths.append(fut.result())
            except Fail as e:
                errs.append(str(e))
    lines, jerrs, summary = judge(sorted(paths), N)
    summary = f"{len(args.cells)} cells; " + summary
    if len(paths) != len(args.cells) * len(corners):
        summary += f"; {len(args.cells) * len(corners) - len(paths)} sessions missing"
    return report(lines, errs + jerrs, summary, head)


def main(argv=None):
    ap = argparse.ArgumentParser(description="sim-check: extracted netlist against the Verilog model")
    ap.add_argument("--numbers", default=None, help="the numbers file (default tech/vaskel.tcl)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--ext-dir", required=True, help="folder of <cell>.sim.spice / <cell>.rc.spice")
    r.add_argument("--cells-dir", required=True, help="folder of <cell>/<cell>.cdl")
    r.add_argument("--verilog-dir", required=True, help="folder of <cell>/<cell>.v (the committed models)")
    r.add_argument("--vectors", default=os.path.join(HERE, "vectors"), help="folder of <cell>.vec")
    r.add_argument("--ext-status", action="store_true",
                   help="require <cell>.sim.status, <cell>.rc.status and <cell>.rc1.status in --ext-dir to say ok "
                        "(the Makefile's runs)")
    r.add_argument("--out", required=True, help="folder for the run folders and sample files")
    r.add_argument("--corners", nargs="*", default=None, help="default: every corner of the numbers")
    r.add_argument("--jobs", type=int, default=2, help="ngspice sessions at once")
    r.add_argument("cells", nargs="+")
    j = sub.add_parser("judge")
    j.add_argument("samples", nargs="+")
    args = ap.parse_args(argv)
    try:
        N = vnumbers.load(args.numbers) if args.numbers else vnumbers.load()
        for key in ("sim.high", "sim.low", "sim.dc_current_max", "sim.guard_s"):
            N.f(key)
    except (KeyError, RuntimeError, ValueError) as e:
        print(f"sim-check: FAIL numbers: {e}")
        return 1
    if args.cmd == "judge":
        lines, errs, summary = judge(args.samples, N)
        return report(lines, errs, summary)
    return cmd_run(args, N)


if __name__ == "__main__":
    sys.exit(main())
