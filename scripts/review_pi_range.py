import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brwire import kit, sim, testbench  # noqa: E402
from brwire.corners import CORNERS  # noqa: E402
from brwire.liberty import read_library  # noqa: E402

# nominal met1 at 0.14 um, from RPERSQ, CPERSQDIST and EDGECAPACITANCE of the technology LEF
# until the wire model reads them
MET1_OHM_PER_UM = 0.893
MET1_F_PER_UM = 0.0847e-15
SECTIONS = 128
SERIES_SECTIONS = 2000


def moments(resistance, capacitance, load):
    # y1, y2 and y3 of the driving-point admittance, by series arithmetic on a fine ladder
    admittance = np.array([0.0, load, 0.0, 0.0])
    r, c = resistance / SERIES_SECTIONS, capacitance / SERIES_SECTIONS
    shunt = np.array([0.0, c / 2, 0.0, 0.0])
    for _ in range(SERIES_SECTIONS):
        admittance = admittance + shunt
        impedance = np.array([1.0, 0.0, 0.0, 0.0]) + r * admittance
        inverse = np.zeros(4)
        inverse[0] = 1.0
        for k in range(1, 4):
            inverse[k] = -sum(impedance[j] * inverse[k - j] for j in range(1, k + 1))
        admittance = np.array([sum(admittance[j] * inverse[k - j] for j in range(k + 1)) for k in range(4)])
        admittance = admittance + shunt
    return admittance[1], admittance[2], admittance[3]


def pi_elements(y1, y2, y3):
    far = y2 ** 2 / y3
    return y1 - far, -y3 ** 2 / y2 ** 3, far


def deck(header, label, edge, slew_s, load_lines):
    hold = 20e-9
    return sim.render(testbench.DECKS / "pi_review.sp", {
        "label": label,
        **testbench.supplies(header),
        "load": load_lines,
        "ramp": testbench.ramp_pwl(header, "vin", slew_s / header.time_unit_s, edge, hold),
        "step": "0.5p",
        "stop": "6n",
        "max_step": "20p",
        "delay": testbench.delay_meas(header, "delay", "a", edge, "out", edge),
        "slew": testbench.transition_meas(header, "slew", "out", edge),
    })


def run(folder, files, label, text):
    sweep = sim.Sweep(label, text, files, {label: ["delay", "slew"]})
    try:
        (result,) = sim.run_sweeps([sweep], jobs=1, cache_dir=None, run_root=folder, progress=None)
    except sim.SimError as error:
        sys.exit(f"review_pi_range: {error}")
    return result.values


def ladder(resistance, capacitance):
    lines = [f"cn0 out 0 {capacitance / SECTIONS / 2:.6g}"]
    for k in range(SECTIONS):
        near = "out" if k == 0 else f"n{k}"
        far = f"n{k + 1}" if k < SECTIONS - 1 else "far"
        share = 1 if k < SECTIONS - 1 else 2
        lines += [f"r{k} {near} {far} {resistance / SECTIONS:.6g}", f"c{k} {far} 0 {capacitance / SECTIONS / share:.6g}"]
    lines.append("xrcv far vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_2")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(
        description="driving-point error of the three-moment pi against the full line, hd buf_8 on met1 into hd inv_2")
    parser.add_argument("--corner", default="ff_100C_1v95", choices=list(CORNERS))
    parser.add_argument("--edge", default="fall", choices=("rise", "fall"), help="input and output edge of buf_8")
    parser.add_argument("--slew-ps", type=float, default=50.0)
    parser.add_argument("--lengths-mm", type=float, nargs="+", default=[0.5, 1.0, 1.5, 2.0, 3.0, 4.0])
    args = parser.parse_args()

    header = kit.read_header("hd", args.corner)
    _, cells = read_library(ROOT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    receiver = next(cell for cell in cells if cell.name == "sky130_fd_sc_hd__inv_2")
    load = next(pin.capacitance for pin in receiver.pins if pin.name == "A") * header.cap_unit_f

    print(f"hd buf_8 {args.corner}, {args.edge} edge, {args.slew_ps:g} ps input, met1 into inv_2 ({load * 1e15:.2f} fF)")
    print("| Length (mm) | C near (fF) | R (ohm) | C far (fF) | line delay (ps) | pi delay error | line slew (ps) | pi slew error |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    files = {"header.spice": kit.model_header(CORNERS[args.corner].models),
             "cells.spice": kit.cell_netlist("hd", "buf_8") + "\n" + kit.cell_netlist("hd", "inv_2") + "\n"}
    with tempfile.TemporaryDirectory(prefix="review-pi-") as scratch:
        folder = Path(scratch)
        for length in args.lengths_mm:
            resistance = MET1_OHM_PER_UM * length * 1000
            capacitance = MET1_F_PER_UM * length * 1000
            near, series, far = pi_elements(*moments(resistance, capacitance, load))
            slew = args.slew_ps * 1e-12
            line = run(folder, files, f"line {length:g} mm", deck(header, f"line {length:g} mm", args.edge, slew, ladder(resistance, capacitance)))
            pi = run(folder, files, f"pi {length:g} mm",
                     deck(header, f"pi {length:g} mm", args.edge, slew, f"cnear out 0 {near:.6g}\nrpi out far {series:.6g}\ncfar far 0 {far:.6g}"))
            print(f"| {length:g} | {near * 1e15:.1f} | {series:.0f} | {far * 1e15:.1f} | {line['delay'] * 1e12:.1f} | "
                  f"{(pi['delay'] / line['delay'] - 1) * 100:+.1f}% | {line['slew'] * 1e12:.1f} | "
                  f"{(pi['slew'] / line['slew'] - 1) * 100:+.1f}% |")


if __name__ == "__main__":
    main()
