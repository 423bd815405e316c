#!/usr/bin/env python3
"""Size the unit current sources (MP1) of the MITCAS array.

Uses the relation of Li and Song, "A 10GS/s 8-bit Current Steering DAC in
65nm CMOS Technology", section 3.1, with the threshold term only and
4/Vov^2 replaced by (gm/Id)^2 from a DC run of one sub-device.
"""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

DEVICE = "sky130_fd_pr__pfet_g5v0d10v5"
BITS = 8
C_YIELD = 3.2
INL_TOTAL = 0.75
# 3-sigma random share of the INL that the drawn sub-device holds, with the kit's constant taken per device;
# 0.40 LSB was this same area with the constant misread as a pair's, too small by the square root of 2
INL_RANDOM = 0.5657
LSB_CURRENT = 1e-3 / 256
SUB_LSB = 4
VOV_TARGET = 0.45
VDS = 0.6
SUPPLY = 3.3
JUNCTION = 0.5
THERMOMETER_UNITS = 15
MATCH_SAMPLES = 10
MATCH_RISK = 0.01
LENGTHS = [4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0, 9.0, 10.0]


def matching_constant(pdk_root):
    """Return the kit's threshold mismatch constant in V um."""
    path = Path(pdk_root) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    pattern = re.compile(r"sw_mm_vth0_" + DEVICE + r"\s*=\s*([0-9.eE+-]+)")
    match = pattern.search(path.read_text())
    if not match:
        sys.exit(f"no threshold mismatch constant for {DEVICE} in {path}")
    return float(match.group(1))


def junction(width):
    area = width * JUNCTION
    return f"ad={area:.3f} as={area:.3f} pd={2 * (width + JUNCTION):.3f} ps={2 * (width + JUNCTION):.3f}"


def characterise(pdk_root, sizes, workdir):
    """DC sweep of one sub-device per (W, L); return Vov and gm/Id at the unit current."""
    current = SUB_LSB * LSB_CURRENT
    lines = [
        "* sub-device characterisation",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 27",
        f"vs s 0 {SUPPLY}",
        "vg g 0 2",
    ]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vd{index} d{index} 0 {SUPPLY - VDS}")
        lines.append(f"xm{index} d{index} g s s {DEVICE} w={width:.3f} l={length:.3f} {junction(width)}")
    saved = " ".join(f"@m.xm{index}.m{DEVICE}[vth] @m.xm{index}.m{DEVICE}[gm]" for index in range(len(sizes)))
    lines += [".control", f"save all {saved}", "dc vg 2.9 1.2 -0.002"]
    for index in range(len(sizes)):
        device = f"@m.xm{index}.m{DEVICE}"
        lines += [
            f"let id{index} = i(vd{index})",
            f"meas dc vg{index} find v(g) when id{index}={current}",
            f"meas dc vt{index} find {device}[vth] when id{index}={current}",
            f"meas dc gm{index} find {device}[gm] when id{index}={current}",
        ]
    lines += [".endc", ".end"]
    deck = Path(workdir) / "size.sp"
    deck.write_text("\n".join(lines) + "\n")
    (Path(workdir) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "size.sp"], cwd=workdir, capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+)\s*=\s*([0-9.eE+-]+)", run.stdout, re.M))
    results = []
    for index in range(len(sizes)):
        try:
            gate = float(values[f"vg{index}"])
            threshold = float(values[f"vt{index}"])
            transconductance = float(values[f"gm{index}"])
        except KeyError:
            sys.exit(f"ngspice gave no operating point for {sizes[index]}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        results.append((SUPPLY - gate - threshold, transconductance / current))
    return results


def area_per_lsb(gm_over_id, mismatch, inl):
    """Gate area per LSB for an INL of inl at C_YIELD; mismatch is the kit's constant of one device, not a pair."""
    sigma = (inl / INL_TOTAL) / (2 * C_YIELD * math.sqrt(2 ** BITS))
    return (gm_over_id * mismatch / sigma) ** 2


def unit_error_bound(gm_over_id, mismatch, area):
    """Bound on the worst thermometer unit's error from the mean of all, in LSB, over a mismatch run.

    One 16-LSB unit's sigma from its drawn area, times sqrt(1 - 1/n) for the distance from the mean of n,
    times the normal point that the largest of units x samples draws exceeds with the risk MATCH_RISK.
    """
    sigma = 16 * gm_over_id * mismatch / math.sqrt(16 * area)
    sigma *= math.sqrt(1 - 1 / THERMOMETER_UNITS)
    draws = THERMOMETER_UNITS * MATCH_SAMPLES
    tail = 1 - (1 - MATCH_RISK) ** (1 / draws)
    low, high = 0.0, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        if math.erfc(middle / math.sqrt(2)) > tail:
            low = middle
        else:
            high = middle
    return sigma, low, sigma * low


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    mismatch = matching_constant(pdk_root)
    gm_over_id = 2 / VOV_TARGET

    with tempfile.TemporaryDirectory() as workdir:
        # fix point of gm/Id and the length that gives the target overdrive
        for _ in range(3):
            sub_area = SUB_LSB * area_per_lsb(gm_over_id, mismatch, INL_RANDOM)
            sizes = [(sub_area / length, length) for length in LENGTHS]
            results = characterise(pdk_root, sizes, workdir)
            overdrives = [vov for vov, _ in results]
            length = None
            for (low, vov_low), (high, vov_high) in zip(zip(LENGTHS, overdrives), zip(LENGTHS[1:], overdrives[1:])):
                if (vov_low - VOV_TARGET) * (vov_high - VOV_TARGET) <= 0:
                    length = low + (VOV_TARGET - vov_low) * (high - low) / (vov_high - vov_low)
                    break
            if length is None:
                sys.exit(f"no length in {LENGTHS} reaches Vov {VOV_TARGET} V: {overdrives}")
            length = round(length * 20) / 20
            width = round(sub_area / length / 0.02) * 0.02
            (vov, gm_over_id), = characterise(pdk_root, [(width, length)], workdir)

    least = area_per_lsb(gm_over_id, mismatch, INL_TOTAL)
    chosen = area_per_lsb(gm_over_id, mismatch, INL_RANDOM)
    print(f"matching constant = {mismatch * 1e3:.2f} mV um, one device")
    print(f"gm/Id = {gm_over_id:.3f} 1/V at {SUB_LSB * LSB_CURRENT * 1e6:.4f} uA, Vov = {vov:.3f} V")
    print(f"least area = {least:.2f} um^2 per LSB ({INL_TOTAL} LSB INL, C = {C_YIELD})")
    print(f"chosen area = {chosen:.2f} um^2 per LSB ({INL_RANDOM} LSB random share)")
    drawn = width * length / SUB_LSB
    share = INL_TOTAL * math.sqrt(least / drawn)
    print(f"drawn area = {drawn:.2f} um^2 per LSB, random share {share:.3f} LSB at C = {C_YIELD}")
    print(f"sub-device (4 LSB): W = {width:.2f} um, L = {length:.2f} um")
    sigma, points, bound = unit_error_bound(gm_over_id, mismatch, width * length / SUB_LSB)
    print(f"16-LSB unit from the mean of {THERMOMETER_UNITS}: sigma = {sigma:.4f} LSB")
    print(f"unit error bound = {bound:.3f} LSB ({points:.2f} sigma: worst of {THERMOMETER_UNITS} units x "
          f"{MATCH_SAMPLES} samples, {MATCH_RISK:.0%} risk)")
    print(f"2 LSB: W = {width / 2:.2f} um, 1 LSB: W = {width / 4:.3f} um, L = {length:.2f} um")


if __name__ == "__main__":
    main()
