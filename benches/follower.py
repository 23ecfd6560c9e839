"""bulrail follower stability after trim"""

import os
import sys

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


def main():
    # trim at 27 C and 1.8 V on this part, as production does
    _, code = trim.trim(spicerun.header(temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD))
    print(f"trim_code = {code}")

    # follower loop gain at this corner and common mode, at every range code
    cm = os.environ.get("SIGNOFF_CM", "vdd/2")
    found = spicerun.per_code("follower.sp", {"trim": code, "cm": cm}, spicerun.header(), "follower",
                              ("ugf_mhz", "pm_deg"), trim.NOMINAL_US, table="bode.dat")
    for rng, nominal in trim.NOMINAL_US.items():
        ugf, pm = found[rng]["ugf_mhz"], found[rng]["pm_deg"]
        print(f"pm_{int(nominal)}_deg = {pm:.4f}")
        print(f"pm_deg = {pm:.4f}")
        if rng == trim.TRIM_RANGE:
            print(f"ugf_mhz = {ugf:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"follower: {error}")
