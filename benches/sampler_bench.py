#!/usr/bin/env python3
"""Sampler bench writer"""

import argparse
import sys
from pathlib import Path

for folder in ("benches", "python", "sizing", "layout"):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / folder))

from pwl_text import wrap as wrap_lines  # noqa: E402


ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "sampler.sp"
INPUTS = [0.0, 0.9, 1.1, 1.2]
NAMES = {0.0: "0v0", 0.9: "0v9", 1.1: "1v1", 1.2: "1v2"}


def wrap(name, points):
    return "\n".join(wrap_lines(name, points))


class Wave:
    """A piecewise-linear source with 1 ns steps."""

    def __init__(self, start):
        self.points = [(0.0, start)]
        self.value = start

    def set(self, time, value):
        if value == self.value:
            return
        self.points.append((time, self.value))
        self.points.append((time + 0.001, value))
        self.value = value

    def text(self, form):
        return [f"{time:.4f}u {form(value)}" if time > 0 else f"0 {form(value)}" for time, value in self.points]


def deck():
    vinp, vinn, smp = Wave(0.6), Wave(0.6), Wave(0)
    dp9, lsb = Wave(1), Wave(0)
    measures = []

    # precede each measured sample by one at the far rail
    for index, level in enumerate(INPUTS):
        start = 6.0 * index
        before_p = 0.0 if level >= 0.6 else 1.2
        before_n = 0.0 if (1.2 - level) >= 0.6 else 1.2
        vinp.set(start + 0.01, before_p)
        vinn.set(start + 0.01, before_n)
        smp.set(start + 0.1, 1)
        smp.set(start + 1.5, 0)
        vinp.set(start + 1.6, level)
        vinn.set(start + 1.6, round(1.2 - level, 3))
        smp.set(start + 1.7, 1)
        smp.set(start + 5.7, 0)
        measures.append((level, start + 5.69))

    # hold a full-scale sample with the DAC at the end of a ramp
    # The DAC steps 20 ns after the next rising clk, and the hold is read late in
    # the high phase, where the latch is in reset.
    start = 24.0
    vinp.set(start + 0.01, 0.0)
    vinn.set(start + 0.01, 1.2)
    smp.set(start + 0.7, 1)
    smp.set(start + 4.7, 0)
    opened = start + 4.7
    dp9.set(opened + 1.02, 0)
    lsb.set(opened + 1.02, 1)
    held, released, hold_start, hold_end = opened - 0.01, opened + 0.45, opened + 1.45, opened + 23.45
    end = opened + 23.5

    high = lambda value: "{dvdd}" if value else "0"
    low = lambda value: "0" if value else "{dvdd}"
    plain = lambda value: f"{value:g}"

    sources = [wrap("vdp9 dp9_src 0", dp9.text(high)), wrap("vdn9 dn9_src 0", dp9.text(low))]
    for bit in range(8, 3, -1):
        sources.append(f"vdp{bit} dp{bit}_src 0 0")
        sources.append(f"vdn{bit} dn{bit}_src 0 {{dvdd}}")
    sources.append(wrap("vlsbp lsbp_src 0", lsb.text(high)))
    sources.append(wrap("vlsbn lsbn_src 0", lsb.text(low)))

    buffers = []
    for side in "pn":
        for bit in range(9, -1, -1):
            source = f"d{side}{bit}_src" if bit >= 4 else f"lsb{side}_src"
            buffers.append(f"rd{side}{bit} {source} d{side}{bit}_in 1k")
            buffers.append(f"xbd{side}{bit} d{side}{bit}_in 0 0 dvdd dvdd d{side}{bit} sky130_fd_sc_hd__buf_1")

    text = f"""Sampler settling and droop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/sampler.spice
.include ../spice/cdac.spice
.include ../spice/cdac_route.spice
.include ../spice/cdac_drv.spice
.include ../spice/preamp.spice
.include ../spice/latch.spice
.param vdd=1.8 dvdd=1.8

* Typed out by benches/sampler_bench.py: edit the script and rerun it.

* supplies and reference rails
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
vrefp vrefp 0 1.2
vrefn vrefn 0 0

* inputs through 1 kohm, each measured sample preceded by one at the far rail
{wrap("vinp vinp_src 0", vinp.text(plain))}
{wrap("vinn vinn_src 0", vinn.text(plain))}
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* sampling gate drive from one net, as in adc_top
{wrap("vsmp smp_src 0", smp.text(high))}
rsmp smp_src l_smp 1k
xsmp l_smp 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2
xsmpb l_smp 0 0 dvdd dvdd smp_b sky130_fd_sc_hd__inv_2

* latch clock through clkbuf_2, as in adc_top
* Rising edges at 0.7 us past each microsecond, where each measured sample
* phase opens and closes, as a conversion's sample phase does.
vclk clk_src 0 pulse(0 {{dvdd}} 0.7u 1n 1n 499n 1u)
rclk clk_src clk 50
xclkc clk 0 0 dvdd dvdd clkc sky130_fd_sc_hd__clkbuf_2

* DAC code, reset while sampling, then bit 9 cleared and the ramp at 15 for the hold
""" + "\n".join(sources) + """

* code buffers
""" + "\n".join(buffers) + """

* blocks under test
xs vinp vinn top_p top_n lsb_p lsb_n vrefp vrefn smp smp_b avdd 0 sampler
xdac top_p top_n lsb_p lsb_n bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 0 cdac
* wiring outside the array
xroute top_p top_n 0 cdac_route
xdrv dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vrefp vrefn cdac_drv

* preamp biased from vrefp, loaded by the latch and the decision buffer
xpre top_p top_n pre_p pre_n vrefp smp avdd 0 preamp
xlatch pre_p pre_n clkc q qb avdd 0 latch
xcomp q 0 0 dvdd dvdd comp sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(top_p) v(top_n) v(vinp) v(vinn) v(vrefp)
echo running four sample phases and one hold
tran 2n """ + f"{end:.1f}u" + """ 0 20n
let diff = v(top_p) - v(top_n)
let input = v(vinp) - v(vinn)
let error = diff - input
let lsb = 2 * v(vrefp)[0] / 1024

* measure the error at the end of each 4 us sample
"""
    control = []
    for level, time in measures:
        name = NAMES[level]
        control.append(f"meas tran error_{name} find error at={time:.3f}u")
        control.append(f"let settle_err_{name} = abs(error_{name}) / lsb")
    control.append("let settle_err_lsb = settle_err_0v0")
    for level, _ in measures[1:]:
        name = NAMES[level]
        control += [f"if settle_err_{name} > settle_err_lsb", f"  let settle_err_lsb = settle_err_{name}", "end"]
    control.append("print " + " ".join(f"settle_err_{NAMES[level]}" for level, _ in measures) + " settle_err_lsb")
    control += ["", "* measure injection at the sampling edge and droop over the 22 us hold",
                f"meas tran held find diff at={held:.3f}u",
                f"meas tran released find diff at={released:.3f}u",
                f"meas tran hold_start find diff at={hold_start:.3f}u",
                f"meas tran hold_end find diff at={hold_end:.3f}u",
                "let injection_lsb = (released - held) / lsb",
                "let droop_lsb = abs(hold_end - hold_start) / lsb",
                "print injection_lsb droop_lsb"]
    return text + "\n".join(control) + "\n.endc\n.end\n"


def main():
    parser = argparse.ArgumentParser(description="write benches/sampler.sp")
    parser.parse_args()
    text = deck()
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
