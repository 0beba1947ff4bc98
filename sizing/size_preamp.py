#!/usr/bin/env python3
"""Preamplifier sizing"""

import math
import sys

import gmid

BOLTZMANN = 1.380649e-23
VREFP = 1.2
AVDD = 1.8
INPUT_CM = 0.6

# budget and targets
TAIL_CURRENT = 1.5e-6
REFERENCE_CURRENT = 0.5e-6
OUTPUT_CM = 0.42
POWER_BUDGET = 4e-6
NOISE_TARGET = 0.25e-3
MIM_F_PER_UM2 = 2.0e-15
MIM_F_PER_UM = 0.19e-15
DRAWN_WIRING = 24e-15

# kit poly resistor (res_high_po at the typical corner)
SHEET_OHM = 325.0
HEAD_OHM_UM = 345.8
RESISTOR_WIDTH = 0.35
RESISTOR_UNIT_LENGTH = 150.0
PARASITIC_F_PER_UM2 = 1.06e-16

DIFFUSION = 0.29


def unit_resistance(width, length):
    body = SHEET_OHM * (length + 0.247) / (width - 0.001)
    head = HEAD_OHM_UM / (width + 0.1558)
    return body + head


def junction(width):
    area = width * DIFFUSION
    return area, 2 * (width + DIFFUSION)


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    print(f"loading gm/ID tables at {corner}", flush=True)
    pair = gmid.load("pfet_01v8_lvt", corner)
    nmos = gmid.load("nfet_01v8_lvt", corner)
    pmos = gmid.load("pfet_01v8", corner)

    # choose the pair
    # The gate charge rides on the sampled top plates and is not linear in the
    # input, so the gate area is held near 2 um^2 (W=8 L=0.75 bent the transfer
    # by 0.9 LSB at ff_hot).
    side_current = TAIL_CURRENT / 2
    pair_length, pair_width = 0.5, 4.0
    pair_vds = OUTPUT_CM + 0.2
    vsg = pair.vgs_at_current(pair_length, pair_vds, side_current / pair_width)
    gm_id = pair.at_vgs("gm_id", pair_length, pair_vds, vsg)
    gds_id = pair.at_vgs("gds_id", pair_length, pair_vds, vsg)
    cgg = pair.at_vgs("cgg_per_um", pair_length, pair_vds, vsg) * pair_width
    gm = gm_id * side_current
    ro = 1 / (gds_id * side_current)
    print(f"pair pfet_01v8_lvt W={pair_width} L={pair_length}: {side_current*1e6:.2f} uA a side, "
          f"Vsg {vsg:.3f} V, gm/ID {gm_id:.1f} /V, gm {gm*1e6:.2f} uS, ro {ro/1e6:.2f} Mohm, "
          f"Cgg {cgg*1e15:.1f} fF", flush=True)

    # size the loads for the output common mode
    unit = unit_resistance(RESISTOR_WIDTH, RESISTOR_UNIT_LENGTH)
    load_target = OUTPUT_CM / side_current
    load_units = max(1, round(load_target / unit))
    load = load_units * unit
    output_cm = side_current * load
    print(f"resistor unit res_high_po W={RESISTOR_WIDTH} L={RESISTOR_UNIT_LENGTH}: "
          f"{unit/1e3:.1f} kohm", flush=True)
    print(f"load {load_units} units = {load/1e3:.0f} kohm for {load_target/1e3:.0f} kohm, "
          f"output common mode {output_cm:.3f} V", flush=True)

    # set the reference branch from vrefp
    diode_length, diode_unit_width, diode_units = 2.0, 2.0, 2
    vgs_diode = nmos.vgs_at_current(diode_length, 0.45,
                                    REFERENCE_CURRENT / (diode_units * diode_unit_width))
    bias_target = (VREFP - vgs_diode) / REFERENCE_CURRENT
    bias_units = max(1, round(bias_target / unit))
    bias = bias_units * unit
    reference = (VREFP - vgs_diode) / bias
    print(f"reference diode nfet_01v8_lvt {diode_units} x W={diode_unit_width} L={diode_length}: "
          f"Vgs {vgs_diode:.3f} V", flush=True)
    print(f"bias resistor {bias_units} units = {bias/1e6:.2f} Mohm, reference "
          f"{reference*1e6:.3f} uA", flush=True)

    # mirror to the tail
    mirror_units_n = 1
    pmos_branch = reference * mirror_units_n / diode_units
    tail_units = round(TAIL_CURRENT / pmos_branch)
    tail_current = tail_units * pmos_branch
    tail_length, tail_unit_width = 2.0, 4.0
    vsg_tail = pmos.vgs_at_current(tail_length, 0.3, pmos_branch / tail_unit_width)
    gm_id_tail = pmos.at_vgs("gm_id", tail_length, 0.3, vsg_tail)
    print(f"nfet mirror {mirror_units_n}:{diode_units} -> {pmos_branch*1e6:.3f} uA into the pfet diode",
          flush=True)
    print(f"tail pfet_01v8 {tail_units} x W={tail_unit_width} L={tail_length} (diode 1 unit): "
          f"{tail_current*1e6:.2f} uA, Vsg {vsg_tail:.3f} V, gm/ID {gm_id_tail:.1f}, "
          f"Vdsat about {2/gm_id_tail:.3f} V", flush=True)

    # check the headroom at the upper input common mode
    source = 0.65 + vsg
    print(f"common source at 0.65 V input: {source:.3f} V, tail Vsd {AVDD - source:.3f} V at "
          f"{AVDD} V", flush=True)

    # estimate gain, pole and noise without the output load
    effective = load * ro / (load + ro)
    gain = gm * effective
    own_cap = 12e-15 + 0.5 * PARASITIC_F_PER_UM2 * RESISTOR_WIDTH * RESISTOR_UNIT_LENGTH * load_units
    thermal = 4 * BOLTZMANN * 300
    gamma = 0.7
    density = 2 * (thermal * gamma / gm + thermal / (gm ** 2 * load))

    def noise_with(output_cap):
        pole = 1 / (2 * math.pi * effective * output_cap)
        return pole, math.sqrt(density * math.pi / 2 * pole)

    pole, noise = noise_with(own_cap)
    print(f"gain {gain:.2f} ({20*math.log10(gain):.1f} dB), output pole about {pole/1e6:.1f} MHz "
          f"with {own_cap*1e15:.0f} fF of its own", flush=True)
    print(f"thermal input noise {math.sqrt(density)*1e9:.1f} nV/rtHz, {noise*1e3:.3f} mV rms "
          f"over the noise bandwidth (flicker comes from .noise)", flush=True)

    # size the differential output load for the noise target
    # Two MIM caps, one each way round, load each output by twice their sum in the
    # differential mode. The target leaves 30 % for the latch, flicker and corners.
    # The drawn outputs add about 24 fF each (extraction of layout/preamp_layout.py).
    side = 2.0
    mim = MIM_F_PER_UM2 * side ** 2 + MIM_F_PER_UM * 4 * side
    across = 2 * mim
    pole, noise = noise_with(own_cap + DRAWN_WIRING + 2 * across)
    print(f"output load 2 x cap_mim_m3_1 W=L={side}: {across*1e15:.1f} fF across, pole {pole/1e6:.2f} MHz, "
          f"thermal noise {noise*1e3:.3f} mV rms against {0.7*NOISE_TARGET*1e3:.3f} mV", flush=True)
    settle = 7.6 * effective * (own_cap + DRAWN_WIRING + 2 * across)
    print(f"settling to 11 bits about {settle*1e9:.0f} ns of the 480 ns before the latch fires", flush=True)

    # size the tail switch and check the sampling headroom
    # While sampling, each input follows its plate at half the tail current, and the
    # outputs are clamped to avss, so the lowest input still leaves the pair saturated.
    switch_ron = 4e3
    print(f"tail switch about {switch_ron/1e3:.0f} kohm against 1/gm {1/gm/1e3:.0f} kohm: gain "
          f"down {100*switch_ron/2*gm:.1f} %", flush=True)
    print(f"sources while sampling {0.05 + vsg:.2f} to {1.15 + vsg:.2f} V for plates at 0.05 to 1.15 V; "
          f"tail Vsd {AVDD - 1.15 - vsg:.2f} V at the top", flush=True)

    # total the power
    power = VREFP * reference + AVDD * (pmos_branch + tail_current)
    print(f"power {power*1e6:.2f} uW against {POWER_BUDGET*1e6:.1f} uW", flush=True)

    # print the netlist sizes
    print("sizes for the preamp subcircuit:")
    for name, width, length in [("pair", pair_width, pair_length),
                                ("diode", diode_unit_width, diode_length),
                                ("tail unit", tail_unit_width, tail_length)]:
        area, perimeter = junction(width)
        print(f"  {name}: W={width} L={length} ad={area:.3f} as={area:.3f} "
              f"pd={perimeter:.2f} ps={perimeter:.2f}")
    print(f"  resistor unit: W={RESISTOR_WIDTH} L={RESISTOR_UNIT_LENGTH}, "
          f"{load_units} a load, {bias_units} in the bias")


if __name__ == "__main__":
    main()
