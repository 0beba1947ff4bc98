#!/usr/bin/env python3
"""StrongARM latch sizing"""

import math
import sys

import gmid

CLOCK_HZ = 1e6
POWER_BUDGET = 0.5e-6
# lowest preamp DC gain of the three corners (ff_hot, preamp bench)
PREAMP_GAIN = 4.6
INPUT_CM = (0.3, 0.5)
TAIL_DROP = 0.1

# kit threshold mismatch, V um, from sw_mm_vth0 of pfet_01v8_lvt
VTH_MISMATCH = 10.89e-3

DIFFUSION = 0.29
JUNCTION_F_PER_UM2 = 1.0e-15


def junction(width):
    return width * DIFFUSION, 2 * (width + DIFFUSION)


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    supply = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}.get(corner, 1.8)
    print(f"loading gm/ID tables at {corner}, supply {supply} V", flush=True)
    input_lvt = gmid.load("pfet_01v8_lvt", corner)
    nmos = gmid.load("nfet_01v8", corner)
    pmos = gmid.load("pfet_01v8", corner)

    # check the input pair's drive across the common-mode range
    pair_width, pair_length = 4.0, 0.35
    for cm in INPUT_CM:
        vsg = supply - TAIL_DROP - cm
        current = input_lvt.at_vgs("id_per_um", pair_length, 0.9, vsg) * pair_width
        gm = input_lvt.at_vgs("gm_per_um", pair_length, 0.9, vsg) * pair_width
        vth = input_lvt.at_vgs("vth", pair_length, 0.9, vsg)
        print(f"input pfet_01v8_lvt W={pair_width} L={pair_length} at {cm} V: Vsg {vsg:.2f} V, "
              f"Vth {vth:.3f} V, {current*1e6:.0f} uA, gm {gm*1e6:.0f} uS", flush=True)

    # estimate the offset referred to the ADC input
    sigma = math.sqrt(2) * VTH_MISMATCH / math.sqrt(pair_width * pair_length)
    print(f"pair offset sigma {sigma*1e3:.1f} mV, {sigma/PREAMP_GAIN*1e3:.2f} mV at the preamp input",
          flush=True)

    # estimate the regeneration time constant
    nmos_width, pmos_width, length = 0.5, 1.0, 0.15
    half = supply / 2
    gm_n = nmos.at_vgs("gm_per_um", length, half, half) * nmos_width
    gm_p = pmos.at_vgs("gm_per_um", length, half, half) * pmos_width
    cap_n = nmos.at_vgs("cgg_per_um", length, half, half) * nmos_width
    cap_p = pmos.at_vgs("cgg_per_um", length, half, half) * pmos_width
    node = cap_n + cap_p + 2e-15 + 1e-15 + JUNCTION_F_PER_UM2 * (nmos_width + pmos_width) * DIFFUSION
    tau = node / (gm_n + gm_p)
    print(f"cross-coupled nfet W={nmos_width} and pfet W={pmos_width} L={length}: "
          f"gm {gm_n*1e6:.0f} + {gm_p*1e6:.0f} uS, node {node*1e15:.1f} fF, tau {tau*1e12:.0f} ps",
          flush=True)
    swing = supply
    overdrive = 2.3e-3 * PREAMP_GAIN
    print(f"regeneration from {overdrive*1e3:.1f} mV to {swing} V: about "
          f"{tau*math.log(swing/overdrive)*1e9:.2f} ns after the tail turns on", flush=True)

    # estimate the energy per decision
    inner = input_lvt.at_vgs("cgg_per_um", pair_length, 0.9, 1.0) * pair_width * 0.5
    switched = 2 * node + 2 * (inner + JUNCTION_F_PER_UM2 * pair_width * DIFFUSION) + 3e-15
    power = switched * supply ** 2 * CLOCK_HZ
    print(f"switched capacitance about {switched*1e15:.0f} fF, {power*1e6:.3f} uW at 1 MHz "
          f"against {POWER_BUDGET*1e6:.1f} uW", flush=True)

    # print the netlist sizes
    print("sizes for the latch subcircuit:")
    for name, width, length_um in [("tail pfet_01v8", 2.0, 0.15),
                                   ("input pfet_01v8_lvt", pair_width, pair_length),
                                   ("cross pfet_01v8", pmos_width, 0.15),
                                   ("cross nfet_01v8", nmos_width, 0.15),
                                   ("reset nfet_01v8", 0.42, 0.15),
                                   ("SR pfet_01v8", 1.0, 0.15),
                                   ("SR nfet_01v8", 0.42, 0.15)]:
        area, perimeter = junction(width)
        print(f"  {name}: W={width} L={length_um} ad={area:.3f} as={area:.3f} "
              f"pd={perimeter:.2f} ps={perimeter:.2f}")


if __name__ == "__main__":
    main()
