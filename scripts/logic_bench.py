import argparse
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
RTL = ROOT / "rtl/mitcas_logic.sv"
NETLIST = ROOT / "build/logic/mitcas_logic.v"
BENCHES = {"bench": ("logic_bench", ("failures", "checks")), "reset": ("logic_reset", ("unknown_bits", "checked_bits"))}
VIEWS = ("rtl", "netlist")
LEAST_ICARUS = 13


def check_icarus():
    """Refuse an older Icarus found first on PATH, since the recorded figures come from version 13."""
    banner = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    found = re.search(r"Icarus Verilog version (\d+)\.", banner)
    if not found or int(found.group(1)) < LEAST_ICARUS:
        raise SystemExit(f"error: iverilog on PATH is not version {LEAST_ICARUS} or later: {banner.strip()[:80]}")


def sources(view, rtl):
    """Files and defines of one view on the kit's functional cell models: the RTL, which instantiates the kit's
    clock gates, or the synthesised netlist."""
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    if view == "rtl":
        return [*models, Path(rtl)], defines
    if not NETLIST.exists():
        raise SystemExit(f"error: {NETLIST} is missing; run make logic")
    return [*models, NETLIST], ["-DNETLIST", *defines]


def read_figures(text, names, where):
    """Each figure exactly once as 'name = integer'; anything else means the bench did not finish."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(values) != 1:
            raise SystemExit(f"error: {where} printed {name} {len(values)} times")
        figures[name] = int(values[0])
    return figures


def simulate(bench, view, folder, rtl=RTL, plusargs=()):
    """Compile and run one bench on one view; its figures and failure reports, or an error if it did not finish."""
    top, names = BENCHES[bench]
    files, defines = sources(view, rtl)
    program = folder / f"{top}_{view}.vvp"
    log = folder / f"{top}_{view}.log"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-I", str(ROOT / "benches"), "-o", str(program),
                               *map(str, files), str(ROOT / "benches" / f"{top}.sv")],
                              capture_output=True, text=True)
    if compiled.returncode:
        log.write_text(compiled.stdout + compiled.stderr)
        raise SystemExit(f"error: {top} does not compile on the {view}; see {log}")

    run = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True, cwd=folder)
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        raise SystemExit(f"error: {top} on the {view} exited {run.returncode}; see {log}")
    figures = read_figures(run.stdout, names, f"{top} on the {view} ({log})")
    reports = [line for line in run.stdout.splitlines() if " = " not in line and "$finish" not in line]
    return figures, reports


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a logic bench on the RTL and on the synthesised netlist")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.out:
        raise SystemExit("error: give --out or set SIGNOFF_DIR")
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = BENCHES[args.bench][1]
    check_icarus()

    # each view must finish; the figures are their sums
    totals = dict.fromkeys(names, 0)
    for view in VIEWS:
        figures, reports = simulate(args.bench, view, folder)
        for line in reports:
            print(f"{view}: {line}")
        print(f"{view}: " + ", ".join(f"{figures[name]} {name.replace('_', ' ')}" for name in names))
        for name in names:
            totals[name] += figures[name]
    for name in names:
        print(f"{name} = {totals[name]}")


if __name__ == "__main__":
    main()
