#!/usr/bin/env python3
"""Post-script test cases"""

from pathlib import Path

CASES = Path(__file__).resolve().parent
LSB = 2.4 / 1024


def wrdata(codes, vdd=1.8, garble=None):
    """An ngspice wrdata table of done and dout, one conversion every 26 us."""
    names = ["time", "v(done)"] + [f"v(dout{bit})" for bit in range(9, -1, -1)]
    rows = []

    def row(time, done, code, override=None):
        bits = [vdd if (code >> bit) & 1 else 0.0 for bit in range(9, -1, -1)]
        if override:
            bit, value = override
            bits[9 - bit] = value
        rows.append([time, done] + bits)

    previous = 0
    row(0.0, 0.0, previous)
    for index, code in enumerate(codes):
        time = 26e-6 * (index + 1)
        override = garble[1:] if garble and garble[0] == index else None
        row(time, 0.0, previous)
        row(time + 1e-9, vdd, code, override)
        row(time + 1e-6, vdd, code, override)
        row(time + 1e-6 + 1e-9, 0.0, code)
        previous = code
    row(26e-6 * (len(codes) + 1) - 0.5e-6, 0.0, previous)

    text = "".join(f"{name:<16}" for name in names).rstrip() + " \n"
    for values in rows:
        text += "".join(f" {value:.8e} " for value in values).rstrip() + " \n"
    return text


def log(lines):
    head = ["", "Note: No compatibility mode selected!", "", "Circuit: adc bench", "",
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
            "No. of Data Rows : 2718"]
    return "\n".join(head + lines + ["Note: Simulation executed from .control section", ""])


def centre(code):
    return (code - 511.5) * LSB


def write(name, lines, text):
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log(lines))
    (folder / "codes.txt").write_text(text)
    print(f"wrote {folder}")


def main():
    # write the convert case and its garbled copy
    convert_inputs = [128, 384, 640, 896]
    convert_codes = [128, 385, 640, 897]
    lines = (["warmup = 1.000000e+00"]
             + [f"input_{index} = {centre(code):.9e}" for index, code in enumerate(convert_inputs, 1)]
             + [f"lsb_v = {LSB:.9e}", "dvdd = 1.800000e+00"])
    write("post_convert", lines, wrdata([700] + convert_codes))
    write("post_garbled", lines, wrdata([700] + convert_codes, garble=(3, 4, 0.9)))

    # write the static case, inputs out of order
    static_inputs = [576, 64, 960, 192, 832, 320, 704, 448]
    static_codes = [577, 63, 962, 192, 833, 320, 705, 449]
    lines = (["warmup = 1"]
             + [f"input_{index} = {centre(code):.9e}" for index, code in enumerate(static_inputs, 1)]
             + [f"lsb_v = {LSB:.9e}", "dvdd = 1.800000e+00"])
    write("post_static", lines, wrdata([700] + static_codes))

    # write the ripple case with two warm-up conversions
    lines = ["warmup = 2", f"input_1 = {centre(512):.9e}", f"lsb_v = {LSB:.9e}", "dvdd = 1.650000e+00"]
    write("post_ripple", lines, wrdata([300, 510, 512, 513, 511, 512, 514], vdd=1.65))


if __name__ == "__main__":
    main()
