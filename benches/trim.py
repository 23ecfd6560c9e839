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

# the tester's reading: the gm sweep in test mode at 150 uA/V and code 8
READING = {"rng": TRIM_RANGE, "trim": TRIM_CENTRE, "cmstep": MEAN_STEP, "test": 1}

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


def repeated(text, runs, after=None):
    """The gm deck with its sweep block once for each table of runs, after alterparam and reset.

    after maps a table's name to control lines run once that table is written; a value of runs may
    name a control variable ("$trim_code") that such lines set. A temp entry is set by option after the
    reset, since .temp is no parameter and each reset restores the header's.
    """
    if ".control\n" not in text or ".endc" not in text:
        raise ValueError("gm deck: no control section")
    start, end = text.index(".control\n") + len(".control\n"), text.index(".endc")
    setup, marker, sweep = text[start:end].partition("* sweep, with a solution on every grid point\n")
    if not marker or "wrdata gm.dat" not in sweep:
        raise ValueError("gm deck: no sweep block to repeat")
    if not runs:
        raise ValueError("gm deck: no sweep asked for")
    unknown = set(after or {}) - set(runs)
    if unknown:
        raise ValueError(f"gm deck: lines after {', '.join(sorted(unknown))}, which is not a sweep")
    blocks = []
    for name, params in runs.items():
        settings = "".join(f"alterparam {key}={value}\n" for key, value in params.items() if key != "temp")
        temperature = f"option temp={params['temp']}\n" if "temp" in params else ""
        blocks.append(f"{settings}reset\n{temperature}{marker}{sweep.replace('wrdata gm.dat', f'wrdata {name}.dat')}")
        blocks.append((after or {}).get(name, ""))
    return text[:start] + setup + "".join(blocks) + text[end:]


def code_choice(target_us):
    """Control lines that pick the code from the test-mode sweep just run, by choose_code's rule, into
    $trim_code; the reading's mean over the sweep is the window's, since the sweep spans 0.05 V to VDD-0.05 V."""
    last = TRIM_CODES - 1
    return (f"* the tester's code from this reading: nearest whole step of {TRIM_STEP:g} towards {target_us:.10g} uA/V\n"
            "let reading_us = 1e6*mean(iout/vid)\n"
            f"let chosen_code = {TRIM_CENTRE} + floor(({target_us:.17g}/reading_us - 1)/{TRIM_STEP:g} + 0.5)\n"
            "if chosen_code < 0\n  let chosen_code = 0\nend\n"
            f"if chosen_code > {last}\n  let chosen_code = {last}\nend\n"
            "print chosen_code\n"
            'set trim_code = "$&chosen_code"\n')


def chosen(measured, values, target_us):
    """(reading in uA/V, code) from the trim_reading table of sweeps, by choose_code; ngspice's code_choice
    in the same run must have chosen that code."""
    cm, _, output = measured["trim_reading"]
    reading = gmx.mean_gmt(cm, output, 0.05, TRIM_VDD - 0.05) * 1e6
    code = choose_code(reading, target_us)
    if values.get("chosen_code") != code:
        raise RuntimeError(f"ngspice chose code {values.get('chosen_code')} where the reading {reading:.6f} uA/V "
                           f"gives {code}")
    return reading, code


def sweeps(head, runs, label, after=None):
    """Several gm sweeps in one ngspice run, so the kit's models are read once: runs maps each table's
    name to its parameters. Returns (cm, gmT, output transconductance) by name, in A/V, and the values
    that the run printed."""
    values = spicerun.run_text(repeated(spicerun.deck("gm.sp", {}, head), runs, after), label)

    # each table as the single sweep's
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = {}
    for name in runs:
        table = gmx.read_table(folder / f"{name}.dat")
        cm, _, _, gmt = gmx.transconductances(table)
        found[name] = (cm, gmt, gmx.output_gm(table))
    return found, values


def test_reading_us(head, label="trim_reading"):
    """Mean transconductance read at OUT in test mode, OUT held at VDD/2: dIout/dVid in uA/V."""
    _, folder = spicerun.run("gm.sp", READING, head, label)
    table = gmx.read_table(folder / "gm.dat")
    (folder / "gm.dat").rename(folder / f"{label}.dat")
    cm = gmx.transconductances(table)[0]
    return gmx.mean_gmt(cm, gmx.output_gm(table), 0.05, TRIM_VDD - 0.05) * 1e6


def trim(head):
    """Read gmT at OUT in test mode at 150 uA/V and code 8, 27 C and 1.8 V, and pick the code.

    The tester aims at the nominal times the characterised reading ratio, since the reading
    carries the fold's loss.
    """
    reading = test_reading_us(head)
    return reading, choose_code(reading, NOMINAL_US[TRIM_RANGE] * reading_ratio())


def main():
    # one ngspice run: the tester's reading at OUT and gmT at the drains, both at code 8, then the
    # code chosen from the reading inside the run, and every range code's sweep at that code
    head = spicerun.header(temp=TRIM_TEMP, vdd=TRIM_VDD)
    low, high = 0.05, TRIM_VDD - 0.05
    target = NOMINAL_US[TRIM_RANGE] * reading_ratio()
    runs = {"trim_reading": READING, "trim_drains": {**READING, "test": 0}}
    runs.update({f"range{rng}": {"rng": rng, "trim": "$trim_code", "cmstep": FLAT_STEP, "test": 0}
                 for rng in NOMINAL_US})
    measured, values = sweeps(head, runs, "trim_sweeps", after={"trim_reading": code_choice(target)})
    reading, code = chosen(measured, values, target)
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
    for rng, nominal in NOMINAL_US.items():
        cm, gmt, _ = measured[f"range{rng}"]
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
