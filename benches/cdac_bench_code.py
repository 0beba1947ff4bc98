#!/usr/bin/env python3
"""C-DAC bench code sources"""

import argparse
import sys
from pathlib import Path

for folder in ("benches", "python", "sizing", "layout"):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / folder))

from pwl_text import wrap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cdac.sp"
START = "* sampling net and DAC code, one toggle per bit, then two full ramps"
END = "* code buffers"
FIRST_SAMPLE_END = 4.0
SAMPLE_US = 4.0
RESET = {9: 1, 8: 0, 7: 0, 6: 0, 5: 0, 4: 0, 3: 0, 2: 0, 1: 0, 0: 0}

# (sample start in us, SAR word) of the two ramp cycles
CYCLES = [(10.5, 2), (20.0, 61)]


def events():
    found = []

    # toggle each bit alone, then the LSB group together
    time = 4.5
    for bit in range(9, -1, -1):
        found.append((time, {bit: 0 if bit == 9 else 1}))
        found.append((time + 0.25, {bit: RESET[bit]}))
        time += 0.5
    found.append((time, {3: 1, 2: 1, 1: 1, 0: 1}))
    found.append((time + 0.25, {3: 0, 2: 0, 1: 0, 0: 0}))

    # run a SAR word and a full ramp after each sample
    for start, word in CYCLES:
        sar_time = start + 4.5
        found.append((sar_time, {9 - index: (word >> (5 - index)) & 1 for index in range(6)}))
        for count in range(1, 16):
            step = sar_time + 0.5 + (count - 1) * 0.25
            found.append((step, {bit: (count >> bit) & 1 for bit in range(4)}))
        found.append((step + 0.5, dict(RESET)))
    return sorted(found, key=lambda event: event[0])


def source(bit, invert, schedule):
    state = RESET[bit]
    level = lambda value: "{dvdd}" if value ^ invert else "0"
    points = [f"0 {level(state)}"]
    for time, changes in schedule:
        if bit in changes and changes[bit] != state:
            points.append(f"{time:.4f}u {level(state)}")
            state = changes[bit]
            points.append(f"{time + 0.001:.4f}u {level(state)}")
    return points


def sampling():
    """One source for smp, high in the first sample and in each cycle's sample phase."""
    points = ["0 {dvdd}", f"{FIRST_SAMPLE_END:.4f}u {{dvdd}}", f"{FIRST_SAMPLE_END + 0.001:.4f}u 0"]
    for start, _ in CYCLES:
        end = start + SAMPLE_US
        points += [f"{start:.4f}u 0", f"{start + 0.001:.4f}u {{dvdd}}",
                   f"{end:.4f}u {{dvdd}}", f"{end + 0.001:.4f}u 0"]
    return wrap("vsmp smp_src 0", points)


def block():
    schedule = events()
    lines = sampling()
    for side, invert in (("p", 0), ("n", 1)):
        for bit in range(9, -1, -1):
            lines += wrap(f"vd{side}{bit} d{side}{bit}_src 0", source(bit, invert, schedule))
    return lines


def main():
    parser = argparse.ArgumentParser(description="type out the smp, dp and dn sources of benches/cdac.sp")
    parser.parse_args()
    text = DECK.read_text()
    lines = text.split("\n")
    if START not in lines or END not in lines:
        sys.exit(f"{DECK} lacks the lines '{START}' and '{END}'")
    first, last = lines.index(START) + 1, lines.index(END)
    wanted = ["* Typed out by benches/cdac_bench_code.py: edit the script and rerun it."] + block() + [""]
    DECK.write_text("\n".join(lines[:first] + wanted + lines[last:]))
    print(f"wrote the sampling and code sources of {DECK}")


if __name__ == "__main__":
    main()
