import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def write(path, title, body, solver=None):
    """A deck on signoff's models and netlist: its title, their includes, then its body, whose includes of
    project files (../) become absolute."""
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    if solver:
        lines.append(solver)
    lines += [re.sub(r"^\.include \.\./", f".include {ROOT}/", line) for line in body]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, log):
    """ngspice in batch on a deck, in the deck's folder, its output in log: (exit code, log text, error lines)."""
    path, log = Path(path), Path(log)
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    return done.returncode, text, errors


def elapsed_seconds(text):
    """ngspice's own elapsed seconds at the last rusage of a run, or None."""
    found = re.findall(r"Total elapsed time \(seconds\) = +([\d.]+)", text)
    return float(found[-1]) if found else None
