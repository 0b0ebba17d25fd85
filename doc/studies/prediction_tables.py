"""Write the tables of the sizing results of the fine stage, section Predicted tables, from the
predictions in build/.

    python3 doc/studies/prediction_tables.py > tables.rst

It prints the tables in the order that section holds them, and its output replaces everything
after that section's opening paragraph, to the end of the document.
"""
import json
import sys

KITS = {"sky130A": "sky130", "ihp-sg13g2": "sg13g2"}


def row(label, values):
    print(f"   * - {label}")
    for value in values:
        print(f"     - {value}")


def device(prediction, role):
    size = prediction["sizes"][role]
    plural = "s" if size["nf"] > 1 else ""
    return f"{size['w']:g} × {size['l']:g} µm, {size['nf']} finger{plural}"


def chosen(data):
    print(".. list-table:: Chosen point\n   :header-rows: 1\n")
    row("Quantity", list(data))
    rows = [
        ("unit current at tt", lambda p: f"{p['design']['unit_current'] * 1e6:.1f} µA"),
        ("load drop", lambda p: f"{p['design']['drop']:.3f} V"),
        ("load resistor", lambda p: f"{p['resistor']['width_um']:g} × "
         f"{p['resistor']['length_um']:g} µm, {p['corners']['tt']['resistor_ohm']:.0f} Ω at tt"),
        ("pair", lambda p: device(p, "pair")),
        ("cascodes", lambda p: device(p, "cascode")),
        ("tail", lambda p: device(p, "tail")),
        ("compensation", lambda p: device(p, "compensation")),
        ("tail current spread (200 samples, seed 7)", lambda p: f"{p['tail']['sigma'] * 100:.2f}%"),
        ("input common mode", lambda p: f"{p['design']['vcm']:.3f} V"),
        ("VCAS", lambda p: f"{p['design']['vcas']:.4f} V"),
        ("reference", lambda p: f"{p['reference']['vref']:g} V over "
         f"{p['reference']['width_um']:g} × {p['reference']['length_um']:g} µm"),
    ]
    for label, value in rows:
        row(label, [value(prediction) for prediction in data.values()])
    print()


def figures(kit, prediction):
    print(f".. list-table:: Predicted figures on {kit}\n   :header-rows: 1\n")
    row("Corner", ["Gain", "Bandwidth (schematic, layout)", "Worst step error",
                   "Code 5 terms (resistive, capacitive)", "Supply current", "Input 1 dB point",
                   "Phase spread"])
    for name, corner in prediction["corners"].items():
        worst = max(corner["codes"][1:], key=lambda code: abs(code["step_error_db"]))
        last = corner["codes"][-1]
        row(name, [f"{corner['gain_db']:.2f} dB",
                   f"{corner['bandwidth_ghz']:.2f}, {corner['layout_pole_ghz']:.2f} GHz",
                   f"{worst['step_error_db']:+.3f} dB (code {worst['code']})",
                   f"{last['step_resistive_db']:+.3f}, {last['step_capacitive_db']:+.3f} dB",
                   f"{corner['supply_ma']:.2f} mA", f"{corner['p1db_mv']:.0f} mV",
                   f"{corner['phase_spread_deg']:.2f}°"])
    print()


def stack(kit, prediction):
    print(f".. list-table:: Predicted stack at code 0 on {kit}\n   :header-rows: 1\n")
    row("Corner", ["Tail node", "Pair drain", "Output", "Headroom of tail, pair, cascode, output",
                   "VCAS window", "VCAS above the low edge, below the high edge"])
    for name, corner in prediction["corners"].items():
        point, window = corner["operating_point"], corner["vcas_window"]
        headroom = point["headroom"]
        row(name, [f"{point['tail_node']:.3f} V", f"{point['pair_drain']:.3f} V",
                   f"{point['output']:.3f} V",
                   ", ".join(f"{headroom[node] * 1e3:.0f}" for node in
                             ("tail", "pair", "cascode", "output")) + " mV",
                   f"{window['low']:.3f} to {window['high']:.3f} V",
                   f"{window['above_low'] * 1e3:.0f}, {window['below_high'] * 1e3:.0f} mV"])
    print()


def trials(kit, prediction):
    print(f".. list-table:: Candidates compared on {kit}\n   :header-rows: 1\n")
    row("Pair", ["Cascode, width against the pair", "Compensation length", "Tail node at ss",
                 "Worst step error", "Outcome"])
    for trial in prediction["trials"]:
        worst = (f"{trial['worst_step_db']:+.3f} dB ({trial['worst_step_corner']})"
                 if "worst_step_db" in trial else "not reached")
        row(f"{trial['pair_l']:g} µm", [f"{trial['cascode_l']:g} µm, {trial['cascode_ratio']:g}",
                                        f"{trial['compensation_l']:g} µm",
                                        f"{trial['tail_vds_v']:g} V", worst,
                                        trial.get("refused", "meets every target")])
    print()


def main():
    data = {}
    for kit, folder in KITS.items():
        with open(f"build/{folder}/vga_fine.prediction.json") as stream:
            data[kit] = json.load(stream)
    chosen(data)
    for kit, prediction in data.items():
        figures(kit, prediction)
        stack(kit, prediction)
        trials(kit, prediction)
    return 0


if __name__ == "__main__":
    sys.exit(main())
