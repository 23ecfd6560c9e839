"""bulrail follower over common mode: UGF, phase margin, closed-loop bandwidth and settling at five
common modes, at the corner's trimmed code"""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spicerun  # noqa: E402
import trim  # noqa: E402

# 0.1, 0.3, VDD/2, VDD-0.3 and VDD-0.1 V
COMMON_MODES = (lambda vdd: 0.1, lambda vdd: 0.3, lambda vdd: vdd / 2, lambda vdd: vdd - 0.3, lambda vdd: vdd - 0.1)
FIGURES = ("ugf_mhz", "pm_deg", "bw_mhz", "settle_ns")


def spread_pct(values):
    """Largest |x/mean - 1| in %."""
    mean = sum(values) / len(values)
    return max(abs(value / mean - 1) for value in values) * 100


def repeated(text, levels):
    """The spread deck with its analyses once a common mode, after alterparam and reset."""
    if ".control\n" not in text or ".endc" not in text:
        raise ValueError("spread deck: no control section")
    start, end = text.index(".control\n") + len(".control\n"), text.index(".endc")
    body = text[start:end]
    blocks = [f"alterparam cm={level:.6g}\nreset\n{body}" for level in levels]
    return text[:start] + "".join(blocks) + text[end:]


def main():
    # trim at 27 C and 1.8 V on this part, as production does
    _, code = trim.trim(spicerun.header(temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD))
    print(f"trim_code = {code}")

    # the five common modes in one ngspice run, so the kit's models are read once
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = [level(vdd) for level in COMMON_MODES]
    text = spicerun.deck("spread.sp", {"rng": trim.TRIM_RANGE, "trim": code}, spicerun.header())
    printed = spicerun.run_printed(repeated(text, levels), "spread")
    columns = {}
    for name in FIGURES:
        columns[name] = [value for key, value in printed if key == name]
        if len(columns[name]) != len(levels):
            raise RuntimeError(f"spread: {len(columns[name])} values of {name} printed, {len(levels)} expected")
    for index, level in enumerate(levels):
        if not (columns["ugf_mhz"][index] > 0 and columns["bw_mhz"][index] > 0 and columns["settle_ns"][index] > 0):
            raise RuntimeError(f"spread: no crossover or settling found at {level:.3f} V "
                               f"(UGF {columns['ugf_mhz'][index]}, -3 dB {columns['bw_mhz'][index]}, "
                               f"settling {columns['settle_ns'][index]})")

    # table for the datasheet, one row a common mode
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = ["cm_v " + " ".join(FIGURES)]
    lines += [" ".join(f"{value:.6g}" for value in [level] + [columns[name][index] for name in FIGURES])
              for index, level in enumerate(levels)]
    (folder / "spread.dat").write_text("\n".join(lines) + "\n")

    print(f"ugf_spread_pct = {spread_pct(columns['ugf_mhz']):.4f}")
    print(f"bw_spread_pct = {spread_pct(columns['bw_mhz']):.4f}")
    print(f"settle_ns = {max(columns['settle_ns']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"spread: {error}")
