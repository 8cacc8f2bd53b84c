import os
import subprocess
from pathlib import Path

from .config import read_toml
from .run import Account
from .tables import CharacteriseError

ROOT = Path(__file__).resolve().parents[2]
KINDS = ("delay", "clock", "data", "restore", "save", "leakage", "setup", "hold", "pulse", "save pulse", "restore pulse",
         "recovery", "removal")


def commit(root=ROOT):
    """The checked-out commit, marked dirty where tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + "-dirty" * bool(changed)


def quoted(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write(path, accounts, command, workers, revision):
    """The sessions' counts as TOML, with the run that made them; revision is the commit read when the run started."""
    lines = [f"# Written by {command}; do not edit.", "", "[run]", f"commit = {quoted(revision)}", f"command = {quoted(command)}",
             f"workers = {workers}", f"cores = {len(os.sched_getaffinity(0))}"]
    for (cell, corner), spent in sorted(accounts.items()):
        kinds = ", ".join(f"{quoted(kind)} = [{runs}, {points}]" for kind, (runs, points) in sorted(spent.kinds.items(), key=order))
        lines += ["", "[[session]]", f"cell = {quoted(cell)}", f"corner = {quoted(corner)}", f"seconds = {spent.seconds:.1f}",
                  f"kinds = {{ {kinds} }}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def order(item):
    return (KINDS.index(item[0]) if item[0] in KINDS else len(KINDS), item[0])


def read(path):
    """({(cell, corner): Account}, {run key: value}) of a file that write made."""
    whole = read_toml(path, CharacteriseError, "benchmark file")
    found = {}
    try:
        for entry in whole["session"]:
            kinds = {kind: tuple(pair) for kind, pair in entry["kinds"].items()}
            if not all(len(pair) == 2 and all(isinstance(value, int) and value > 0 for value in pair) for pair in kinds.values()):
                raise ValueError
            key = (entry["cell"], entry["corner"])
            if key in found:
                raise ValueError
            found[key] = Account(kinds, float(entry["seconds"]))
        run = dict(whole["run"])
    except (KeyError, TypeError, ValueError):
        raise CharacteriseError(f"{path}: each [[session]] needs a cell, a corner, seconds and kinds of [transients, time points], "
                                "once, and the file a [run]") from None
    return found, run


def share(part, whole):
    return f"{100 * part / whole:.1f}%" if whole else ""


def table(accounts, baseline=None, budget=None):
    """Markdown tables of time points by session and by kind of run, beside the baseline and the budget."""
    baseline, budget = baseline or {}, budget or {}
    lines = ["| Cell | Corner | Transients | Time points | Baseline | Of baseline | Budget | Of budget | Seconds |",
             "|---|---|---|---|---|---|---|---|---|"]
    for key, spent in sorted(accounts.items()):
        before, allowed = baseline.get(key), budget.get(key)
        lines.append(f"| {key[0]} | {key[1]} | {spent.transients} | {spent.points} | {before.points if before else ''} | "
                     f"{share(spent.points, before.points) if before else ''} | {allowed or ''} | "
                     f"{share(spent.points, allowed) if allowed else ''} | {spent.seconds:.0f} |")
    lines += ["", "| Cell | Corner | Kind | Transients | Time points | Baseline transients | Baseline time points |", "|---|---|---|---|---|---|---|"]
    for key, spent in sorted(accounts.items()):
        before = baseline.get(key)
        kinds = sorted(set(spent.kinds) | set(before.kinds if before else ()), key=lambda kind: order((kind, None)))
        for kind in kinds:
            runs, points = spent.kinds.get(kind, (0, 0))
            old_runs, old_points = before.kinds.get(kind, (0, 0)) if before else ("", "")
            lines.append(f"| {key[0]} | {key[1]} | {kind} | {runs} | {points} | {old_runs} | {old_points} |")
    return "\n".join(lines)
