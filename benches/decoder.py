"""bulrail decoder bench against the code table"""

# Compiles rtl/rref_decoder.sv with Icarus, drives all 64 codes (tb/rref_decoder_codes_tb.sv) and
# compares every output bit of the decoder and of its d_cosim wrapper with the reference model
# below, written from the README's code table; then runs the power-up test
# (tb/rref_decoder_powerup_tb.sv). Prints decoder.failures, the count of codes with any wrong
# bit, and decoder.unknown_outputs, the count of X or Z output bits once the inputs settle.
# Anything that stops a check from running (a missing tool, a compile error, a crash, output
# that does not parse) exits non-zero, so no figure is printed for it.

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "rref_decoder_cosim.sv", ROOT / "rtl" / "rref_decoder.sv"]
CODES_TB = ROOT / "tb" / "rref_decoder_codes_tb.sv"
POWERUP_TB = ROOT / "tb" / "rref_decoder_powerup_tb.sv"
TIMEOUT_S = 120

# code table: rng -> (gmT in uA/V, strings connected, ren[1:0])
RANGES = {
    0b00: (100, (1, 2), 0b00),
    0b01: (150, (1, 2, 3), 0b01),
    0b10: (200, (1, 2, 3, 4), 0b11),
    0b11: (150, (1, 2, 3), 0b01),  # reserved, decodes as 150
}
# first select line of each string: sel[k] for strings 1 and 2, sel[16+k] string 3, sel[32+k] string 4
SEL_BASE = {1: 0, 2: 0, 3: 16, 4: 32}
TRIMS = 16
SEL_BITS = 48
REN_BITS = 2


def reference(rng, trim):
    """(sel, ren) that the code table gives for one code: tap trim closed in each connected string."""
    if rng not in RANGES or not 0 <= trim < TRIMS:
        raise ValueError(f"no code rng {rng} trim {trim}")
    _, strings, ren = RANGES[rng]
    sel = 0
    for string in strings:
        sel |= 1 << (SEL_BASE[string] + trim)
    return sel, ren


CODE_LINE = re.compile(
    r"code ([01]{2}) ([01]{4}) ([01xzXZ]{48}) ([01xzXZ]{2}) ([01xzXZ]{48}) ([01xzXZ]{2})$")
SETTLE_LINE = re.compile(r"settled ([xz]) ([01]{2}) ([01]{4}) (\d+)$")


def bits(text):
    """An integer from a binary string, or None when a bit is X or Z."""
    return int(text, 2) if re.fullmatch(r"[01]+", text) else None


def compare(log):
    """Mismatching codes of the code dump: a list of (rng, trim, what), over exactly 64 codes."""
    seen = {}
    done = False
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("code "):
            match = CODE_LINE.match(line)
            if not match:
                raise ValueError(f"code dump: unreadable line '{line}'")
            rng, trim = int(match[1], 2), int(match[2], 2)
            if (rng, trim) in seen:
                raise ValueError(f"code dump: rng {match[1]} trim {match[2]} printed twice")
            seen[(rng, trim)] = match.groups()[2:]
        elif line.startswith("codes done"):
            done = True
    if not done or len(seen) != len(RANGES) * TRIMS:
        raise ValueError(f"code dump: {len(seen)} of {len(RANGES) * TRIMS} codes, end line {'seen' if done else 'missing'}")
    failures = []
    for (rng, trim), (sel, ren, cosim_sel, cosim_ren) in sorted(seen.items()):
        want_sel, want_ren = reference(rng, trim)
        wrong = []
        for view, got_sel, got_ren in (("decoder", sel, ren), ("cosim", cosim_sel, cosim_ren)):
            if bits(got_sel) != want_sel:
                wrong.append(f"{view} sel {got_sel}, want {want_sel:0{SEL_BITS}b}")
            if bits(got_ren) != want_ren:
                wrong.append(f"{view} ren {got_ren}, want {want_ren:0{REN_BITS}b}")
        if wrong:
            failures.append((rng, trim, "; ".join(wrong)))
    return failures


def unknowns(log):
    """Output bits still X or Z after each settle of the power-up test, summed over all 128 settles."""
    settles = {}
    done = False
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("settled "):
            match = SETTLE_LINE.match(line)
            if not match:
                raise ValueError(f"power-up: unreadable line '{line}'")
            key = (match[1], int(match[2], 2), int(match[3], 2))
            if key in settles:
                raise ValueError(f"power-up: start {key[0]} rng {match[2]} trim {match[3]} printed twice")
            settles[key] = int(match[4])
        elif line.startswith("settles done"):
            done = True
    if not done or len(settles) != 2 * len(RANGES) * TRIMS:
        raise ValueError(f"power-up: {len(settles)} of {2 * len(RANGES) * TRIMS} settles, end line {'seen' if done else 'missing'}")
    return sum(settles.values())


def simulate(bench, top, folder):
    """Compile one Icarus bench with the RTL and run it; its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found; install Icarus Verilog")
    image = folder / f"{top}.vvp"
    steps = (["iverilog", "-g2012", "-o", str(image), "-s", top, str(bench)] + [str(p) for p in RTL],
             ["vvp", "-n", str(image)])
    output = ""
    for step in steps:
        done = subprocess.run(step, capture_output=True, text=True, timeout=TIMEOUT_S)
        (folder / f"{top}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RuntimeError(f"{step[0]} {top} exited {done.returncode}: {(done.stderr or done.stdout).strip()}")
        output = done.stdout
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decoder"))
    folder.mkdir(parents=True, exist_ok=True)

    # compare all 64 codes with the code table
    failures = compare(simulate(CODES_TB, "rref_decoder_codes_tb", folder))
    for rng, trim, what in failures:
        print(f"mismatch at rng {rng:02b} trim {trim}: {what}")

    # settle every code from unknown and floating pins
    unknown = unknowns(simulate(POWERUP_TB, "rref_decoder_powerup_tb", folder))

    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"decoder: {error}")
