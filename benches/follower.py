"""bulrail follower stability after trim"""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spicerun  # noqa: E402
import trim  # noqa: E402


def loop(head, rng, code, cm, label):
    """(UGF in MHz, phase margin in degrees) of the follower loop at one range code and common mode.

    The deck's loop-gain table (frequency, loop_db, loop_deg) is kept as LABEL.dat in the run folder.
    """
    values, folder = spicerun.run("follower.sp", {"rng": rng, "trim": code, "cm": cm}, head, label)
    for name in ("ugf_mhz", "pm_deg"):
        if name not in values:
            raise RuntimeError(f"{label}: no {name} printed")
    table = folder / "bode.dat"
    if not table.is_file():
        raise RuntimeError(f"{label}: no loop-gain table {table} written")
    table.rename(folder / f"{label}.dat")
    return values["ugf_mhz"], values["pm_deg"]


def loops(head, code, cm, label):
    """(UGF in MHz, phase margin in degrees) by range code, of the follower loop at one common mode, in one
    ngspice run: the deck's analysis once a range code, after alterparam and reset.

    Each range code's loop-gain table (frequency, loop_db, loop_deg) is kept as LABEL{rng}.dat in the run folder.
    """
    text = spicerun.deck("follower.sp", {"trim": code, "cm": cm}, head)
    if ".control\n" not in text or "wrdata bode.dat" not in text:
        raise ValueError("follower deck: no control section with its loop-gain table")
    start, end = text.index(".control\n") + len(".control\n"), text.index(".endc")
    body = text[start:end]
    blocks = [f"alterparam rng={rng}\nreset\n" + body.replace("wrdata bode.dat", f"wrdata {label}{rng}.dat")
              for rng in trim.NOMINAL_US]
    printed = spicerun.run_printed(text[:start] + "".join(blocks) + text[end:], label)

    # one ugf_mhz and pm_deg a range code, in order
    found = {}
    for name in ("ugf_mhz", "pm_deg"):
        values = [value for key, value in printed if key == name]
        if len(values) != len(trim.NOMINAL_US):
            raise RuntimeError(f"{label}: {len(values)} values of {name} printed, {len(trim.NOMINAL_US)} expected")
        found[name] = values
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for rng in trim.NOMINAL_US:
        if not (folder / f"{label}{rng}.dat").is_file():
            raise RuntimeError(f"{label}: no loop-gain table {label}{rng}.dat written")
    return {rng: (ugf, pm) for rng, ugf, pm in zip(trim.NOMINAL_US, found["ugf_mhz"], found["pm_deg"])}


def main():
    # trim at 27 C and 1.8 V on this part, as production does
    _, code = trim.trim(spicerun.header(temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD))
    print(f"trim_code = {code}")

    # follower loop gain at this corner and common mode, at every range code
    cm = os.environ.get("SIGNOFF_CM", "vdd/2")
    found = loops(spicerun.header(), code, cm, "follower")
    for rng, nominal in trim.NOMINAL_US.items():
        ugf, pm = found[rng]
        print(f"pm_{int(nominal)}_deg = {pm:.4f}")
        print(f"pm_deg = {pm:.4f}")
        if rng == trim.TRIM_RANGE:
            print(f"ugf_mhz = {ugf:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"follower: {error}")
