"""bulrail production trim"""

import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gmx  # noqa: E402
import spicerun  # noqa: E402

NOMINAL_US = {0: 100.0, 1: 150.0, 2: 200.0}
TRIM_STEP = 0.025
TRIM_CENTRE = 8
TRIM_CODES = 16
TRIM_RANGE = 1
TRIM_TEMP = 27
TRIM_VDD = 1.8

# a mean needs fewer common modes than a flatness figure; the gm bench judges
# the nominal part at 40 mV steps, the samples here at 80 mV; 11 common modes
# give the mean of the 22-point sweep within 0.07 % on the five-corner samples
MEAN_STEP = 0.17
FLAT_STEP = 0.08

# the tester's reading at OUT over gmT at the drains, characterised by make test-target
TARGET_FILE = Path(__file__).resolve().parent / "test_target.toml"


def reading_ratio(path=TARGET_FILE):
    """The characterised ratio of the test-mode reading to gmT at the drains."""
    ratio = tomllib.loads(Path(path).read_text())["reading_ratio"]
    if not 0.9 < ratio <= 1.0:
        raise ValueError(f"{path}: reading_ratio {ratio} is not a fold's loss")
    return ratio


def choose_code(measured_us, nominal_us=NOMINAL_US[TRIM_RANGE]):
    """The trim code that brings gmT measured at code 8 closest to its nominal."""
    if not measured_us > 0:
        raise ValueError(f"gmT at the trim point is {measured_us} uA/V; the amplifier did not start")
    code = TRIM_CENTRE + round((nominal_us / measured_us - 1) / TRIM_STEP)
    return min(max(code, 0), TRIM_CODES - 1)


def sweep(head, rng, trim, label, vdd, step):
    """One gm sweep: (mean gmT in uA/V, flatness in %) over 0.05 V to VDD-0.05 V."""
    _, folder = spicerun.run("gm.sp", {"rng": rng, "trim": trim, "cmstep": step}, head, label)
    cm, gm_n, gm_p, gmt = gmx.transconductances(gmx.read_table(folder / "gm.dat"))
    (folder / "gm.dat").rename(folder / f"{label}.dat")
    low, high = 0.05, vdd - 0.05
    return gmx.mean_gmt(cm, gmt, low, high) * 1e6, gmx.deviation_pct(cm, gmt, low, high)


def repeated(text, runs):
    """The gm deck with its sweep block once for each table of runs, after alterparam and reset."""
    if ".control\n" not in text or ".endc" not in text:
        raise ValueError("gm deck: no control section")
    start, end = text.index(".control\n") + len(".control\n"), text.index(".endc")
    setup, marker, sweep = text[start:end].partition("* sweep, with a solution on every grid point\n")
    if not marker or "wrdata gm.dat" not in sweep:
        raise ValueError("gm deck: no sweep block to repeat")
    if not runs:
        raise ValueError("gm deck: no sweep asked for")
    blocks = []
    for name, params in runs.items():
        settings = "\n".join(f"alterparam {key}={value}" for key, value in params.items())
        blocks.append(f"{settings}\nreset\n{marker}{sweep.replace('wrdata gm.dat', f'wrdata {name}.dat')}")
    return text[:start] + setup + "".join(blocks) + text[end:]


def sweeps(head, runs, label):
    """Several gm sweeps in one ngspice run, so the kit's models are read once: runs maps each table's
    name to its parameters. Returns (cm, gmT, output transconductance) by name, in A/V."""
    spicerun.run_text(repeated(spicerun.deck("gm.sp", {}, head), runs), label)

    # each table as the single sweep's
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = {}
    for name in runs:
        table = gmx.read_table(folder / f"{name}.dat")
        cm, _, _, gmt = gmx.transconductances(table)
        found[name] = (cm, gmt, gmx.output_gm(table))
    return found


def test_reading_us(head, label="trim_reading"):
    """Mean transconductance read at OUT in test mode, OUT held at VDD/2: dIout/dVid in uA/V."""
    params = {"rng": TRIM_RANGE, "trim": TRIM_CENTRE, "cmstep": MEAN_STEP, "test": 1}
    _, folder = spicerun.run("gm.sp", params, head, label)
    table = gmx.read_table(folder / "gm.dat")
    (folder / "gm.dat").rename(folder / f"{label}.dat")
    cm = gmx.transconductances(table)[0]
    return gmx.mean_gmt(cm, gmx.output_gm(table), 0.05, TRIM_VDD - 0.05) * 1e6


def mean_gmt_us(head, rng, trim, label, vdd):
    """Mean gmT over common mode from one coarse gm sweep, in uA/V."""
    return sweep(head, rng, trim, label, vdd, MEAN_STEP)[0]


def trim(head):
    """Read gmT at OUT in test mode at 150 uA/V and code 8, 27 C and 1.8 V, and pick the code.

    The tester aims at the nominal times the characterised reading ratio, since the reading
    carries the fold's loss.
    """
    reading = test_reading_us(head)
    return reading, choose_code(reading, NOMINAL_US[TRIM_RANGE] * reading_ratio())


def main():
    # the tester's reading at OUT, and gmT at the drains in normal operation, both at code 8
    head = spicerun.header(temp=TRIM_TEMP, vdd=TRIM_VDD)
    low, high = 0.05, TRIM_VDD - 0.05
    measured = sweeps(head, {"trim_reading": {"rng": TRIM_RANGE, "trim": TRIM_CENTRE, "cmstep": MEAN_STEP, "test": 1},
                             "trim_drains": {"rng": TRIM_RANGE, "trim": TRIM_CENTRE, "cmstep": MEAN_STEP, "test": 0}},
                      "trim_measure")
    cm, _, output = measured["trim_reading"]
    reading = gmx.mean_gmt(cm, output, low, high) * 1e6
    code = choose_code(reading, NOMINAL_US[TRIM_RANGE] * reading_ratio())
    print(f"reading_us = {reading:.4f}")
    print(f"trim_code = {code}")
    cm, gmt, _ = measured["trim_drains"]
    drains = gmx.mean_gmt(cm, gmt, low, high) * 1e6
    print(f"untrimmed_pct = {(drains / NOMINAL_US[TRIM_RANGE] - 1) * 100:.4f}")
    print(f"reading_err_pct = {(reading / drains - 1) * 100:.4f}")
    print(f"reading_spread_pct = {abs(reading / drains / reading_ratio() - 1) * 100:.4f}")

    # check every range code with that one trim, mean and flatness
    errors = []
    flatness = []
    ranges = sweeps(head, {f"range{rng}": {"rng": rng, "trim": code, "cmstep": FLAT_STEP, "test": 0}
                           for rng in NOMINAL_US}, "trim_ranges")
    for rng, nominal in NOMINAL_US.items():
        cm, gmt, _ = ranges[f"range{rng}"]
        mean, deviation = gmx.mean_gmt(cm, gmt, low, high) * 1e6, gmx.deviation_pct(cm, gmt, low, high)
        errors.append((mean / nominal - 1) * 100)
        flatness.append(deviation)
        print(f"trimmed_{int(nominal)}_pct = {errors[-1]:.4f}")
        print(f"flat_{int(nominal)}_pct = {deviation:.4f}")
    print(f"err_pct = {max(abs(error) for error in errors):.4f}")
    print(f"flat_pct = {max(flatness):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"trim: {error}")
