"""netgen comparison of a cell's compiler netlist with its reference netlist, node for node.

netgen 1.5.321 exits 0 on "Netlists do not match" and on a missing file (design review R3).
The exit code is therefore no verdict. A run passes only when all of these hold:

  1. the report file was written by this run (modified at or after the run's start);
  2. it holds the line "Final result: Circuits match uniquely.";
  3. it holds no failure line (table FAIL_MARKS);
  4. netgen's log shows no unread input, missing cell or setup error (table LOG_FAULTS).

Condition 3 is needed: on an Nx difference netgen writes the positive line and, after it,
"Property errors were found." The positive line alone would pass Nx=10 against Nx=4.

Files in workdir, one run:
  lvs.cmd      the netgen command line; written first, its mtime is the run's start
  lvs.report   netgen's comparison report
  lvs.log      netgen's stdout and stderr
"""
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass

SETUP = os.path.join(os.path.dirname(os.path.abspath(__file__)), "netgen_setup.tcl")
POSITIVE = "Final result: Circuits match uniquely."

# A report line holding any of these is a mismatch, whatever else the report holds.
FAIL_MARKS = (
    "Netlists do not match",
    "property errors",            # "Netlists match uniquely with property errors."
    "Property errors were found",
    "failed pin matching",
    "**Mismatch**",
    "*** MISMATCH ***",
    "has no match in circuit",    # a property on one side only
)
# A property difference line: " Nx circuit1: 10   circuit2: 4   (delta=85.7%, cutoff=0%)"
_PROPERTY_LINE = re.compile(r"^\s*\S+ circuit1: .* circuit2: ")

# A log line holding any of these means the comparison did not see the input as written.
LOG_FAULTS = (
    "Error",
    "Badly formed line",
    "Ignoring line",
    "Cannot find cell",
    "Cannot compare",
    "errors reading the setup file",
    "does not exist",
)
_READ_WARNINGS = re.compile(r"read with \d+ warning")

# netgen reads "file cell" as a Tcl list; these characters would split or substitute it.
_TCL_UNSAFE = re.compile(r'[\s{}\[\]$"\\;]')
_CELL = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


@dataclass
class Result:
    ok: bool        # True only on the positive line in a fresh report of this run
    verdict: str    # "match" or "mismatch" or "error"
    reason: str     # one line
    report: str     # path of the report file this run wrote (or was to write)


def _error(reason, report):
    return Result(False, "error", reason, report)


def _final_lines(lines):
    """Each "Final result:" verdict, joined to the next line where netgen split it in two."""
    out = []
    for i, line in enumerate(lines):
        if not line.startswith("Final result:"):
            continue
        text = line
        if line == "Final result:":
            rest = [l for l in lines[i + 1:] if l.strip()]
            text = f"Final result: {rest[0].strip()}" if rest else line
        out.append(text)
    return out


def read_report(path, started_at):
    """The reading alone: passes only on the positive line, with no FAIL_MARKS line, in a file
    modified at or after started_at. A report with neither is verdict "error"."""
    try:
        mtime = os.stat(path).st_mtime
    except OSError:
        return _error(f"report not written: {path}", path)
    if mtime < started_at:
        return _error(f"stale report: modified {started_at - mtime:.3f} s before this run started", path)
    try:
        with open(path, "r", encoding="utf-8", errors="replace") as f:
            lines = [l.rstrip() for l in f.read().splitlines()]
    except OSError as exc:
        return _error(f"report not readable: {exc}", path)

    finals = _final_lines(lines)
    fails = [f for f in finals if f != POSITIVE]
    fails += [l for l in lines if any(m in l for m in FAIL_MARKS) or _PROPERTY_LINE.match(l)]
    if fails:
        seen = list(dict.fromkeys(" ".join(l.split()) for l in fails))
        return Result(False, "mismatch", " | ".join(seen[:3]), path)
    if POSITIVE in finals:
        return Result(True, "match", POSITIVE, path)
    return _error("no verdict line in report", path)


def _log_fault(log_text):
    for line in log_text.splitlines():
        if any(m in line for m in LOG_FAULTS) or _READ_WARNINGS.search(line):
            return line.strip()
    return None


def _last_line(text):
    lines = [l.strip() for l in text.splitlines() if l.strip()]
    return lines[-1] if lines else "(no output)"


def compare(layout_netlist, reference_netlist, cell, workdir, timeout_s=120):
    """One netgen run: layout_netlist against reference_netlist, subcircuit `cell` in both."""
    report = os.path.join(workdir, "lvs.report")
    log = os.path.join(workdir, "lvs.log")
    cmd_file = os.path.join(workdir, "lvs.cmd")
    try:
        os.makedirs(workdir, exist_ok=True)
        # Old results go first, so no early return below leaves a report from an earlier run.
        for old in (report, log, cmd_file):
            if os.path.lexists(old):
                os.remove(old)
    except OSError as exc:
        return _error(f"workdir not usable: {exc}", report)

    for path in (layout_netlist, reference_netlist):
        if not os.path.isfile(path):
            return _error(f"netlist missing: {path}", report)
    if not os.path.isfile(SETUP):
        return _error(f"netgen setup missing: {SETUP}", report)
    if not _CELL.match(cell):
        return _error(f"cell name {cell!r} is not a SPICE name", report)
    if os.path.realpath(layout_netlist) == os.path.realpath(reference_netlist):
        return _error(f"both netlists are one file: {layout_netlist}", report)
    netgen = shutil.which("netgen")
    if netgen is None:
        return _error("netgen not found on PATH", report)

    layout_abs = os.path.abspath(layout_netlist)
    reference_abs = os.path.abspath(reference_netlist)
    report_abs = os.path.abspath(report)
    for path in (layout_abs, reference_abs, SETUP, report_abs):
        if _TCL_UNSAFE.search(path):
            return _error(f"path holds a space or Tcl character: {path}", report)
    argv = [netgen, "-batch", "lvs", f"{layout_abs} {cell}", f"{reference_abs} {cell}",
            SETUP, report_abs]

    # The start time is the mtime of a file written now: the report's mtime comes from the
    # same file-system clock, which can lag time.time() by a few ms.
    with open(cmd_file, "w") as f:
        f.write(" ".join(f"'{a}'" for a in argv) + "\n")
    started_at = os.stat(cmd_file).st_mtime

    proc = subprocess.Popen(argv, cwd=workdir, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            start_new_session=True)
    try:
        out, _ = proc.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        out, _ = proc.communicate()
        _write_log(log, out)
        return _error(f"netgen timed out after {timeout_s} s", report)
    text = _write_log(log, out)
    if proc.returncode < 0:
        return _error(f"netgen ended by signal {-proc.returncode}", report)
    if proc.returncode != 0:
        return _error(f"netgen exit code {proc.returncode}: {_last_line(text)}", report)

    res = read_report(report, started_at)
    fault = _log_fault(text)
    if res.verdict == "mismatch":
        return res
    if fault:
        return _error(f"netgen: {fault}", report)
    if res.verdict == "error" and not os.path.exists(report):
        return _error(f"report not written; netgen: {_last_line(text)}", report)
    return res


def _write_log(path, out):
    text = (out or b"").decode("utf-8", errors="replace")
    with open(path, "w") as f:
        f.write(text)
    return text


def compare_cell(cell, build="build", schematics="schematics"):
    """compare(build/spice/CELL.spice, schematics/CELL.spice, CELL, build/netgen/CELL)."""
    return compare(os.path.join(build, "spice", f"{cell}.spice"),
                   os.path.join(schematics, f"{cell}.spice"),
                   cell, os.path.join(build, "netgen", cell))


def compare_tile(tile, subcells, build="build", schematics="schematics"):
    """A compiled tile against its reference, each side with the netlists of its subcells.

    Compiler side: build/spice/TILE.spice and build/spice/SUB.spice for each subcell.
    Reference side: schematics/TILE.spice and schematics/SUB.spice for each subcell that it
    calls; a reference written flat, with kit devices only, calls none, and netgen then
    flattens the compiler's subcells. The joined files are written to build/netgen/TILE/."""
    work = os.path.join(build, "netgen", tile)
    os.makedirs(work, exist_ok=True)
    top = os.path.join(schematics, f"{tile}.spice")
    if not os.path.isfile(top):
        return _error(f"netlist missing: {top}", os.path.join(work, "lvs.report"))
    called = _called(top)
    sides = {}
    for side, folder in (("layout", os.path.join(build, "spice")), ("reference", schematics)):
        subs = list(subcells) if side == "layout" else [c for c in subcells if c in called]
        parts = [os.path.join(folder, f"{c}.spice") for c in [tile] + subs]
        for p in parts:
            if not os.path.isfile(p):
                return _error(f"netlist missing: {p}", os.path.join(work, "lvs.report"))
        joined = os.path.join(work, f"{side}.spice")
        with open(joined, "w") as f:
            for p in parts:
                with open(p) as src:
                    f.write(src.read().rstrip("\n") + "\n")
        sides[side] = joined
    return compare(sides["layout"], sides["reference"], tile, work)


def _called(path):
    """Subcircuit names that the X cards of a netlist call (the last word without '=')."""
    names = set()
    for line in open(path):
        t = line.split()
        if t and t[0][0] in "Xx":
            words = [w for w in t[1:] if "=" not in w]
            if words:
                names.add(words[-1])
    return names
