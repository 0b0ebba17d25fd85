"""A square-law NMOS table for hand calculations of the sizing model.

No charge couples to the source, so a cascode's output admittance is its own drain capacitance
and the pair's drain node has no pole below the output's.
"""
import json

import numpy as np

K = 2e-3
VT = 0.4
OFF = 0.5e-15
ON = 0.6e-15
GATE_BULK = 0.1e-15


def columns(vgs, vds, vbs, on=ON, off=OFF, modulation=0.0):
    gate, drain, bulk = np.meshgrid(vgs, vds, vbs, indexing="ij")
    overdrive = np.maximum(gate - VT, 0.0)
    current = K * overdrive**2
    conducting = gate > VT
    cdd = np.where(conducting, on, off)
    bulk_gate = np.full(gate.shape, GATE_BULK)
    data = {
        "id": current, "id_w": current, "gm": 2 * K * overdrive, "gds": modulation * current,
        "gmb": 0 * current, "vdsat": overdrive,
        "cgg": 0.4 * cdd + bulk_gate, "cgd": 0.4 * cdd, "cgb": bulk_gate,
        "cdg": 0.4 * cdd, "cdd": cdd, "cdb": 0.6 * cdd,
        "cbg": bulk_gate, "cbd": 0.6 * cdd, "cbb": 0.6 * cdd + bulk_gate,
    }
    data["cgs"] = data["cgg"] - data["cgd"] - data["cgb"]
    with np.errstate(divide="ignore", invalid="ignore"):
        data["gm_id"] = np.where(current > 0, data["gm"] / current, np.nan)
        data["gain"] = np.where(data["gds"] > 0, data["gm"] / data["gds"], np.nan)
    data["ft"] = data["gm"] / (2 * np.pi * data["cgg"])
    return data


def write(path, kit, device, length, corner, **options):
    vgs = np.round(np.arange(-0.7, 2.0001, 0.05), 6) + 0.0
    vds = np.array([0.0, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6, 2.0])
    vbs = np.array([0.0, -0.5, -1.0, -1.5, -2.0])
    data = columns(vgs, vds, vbs, **options)
    header = {"format": 2, "kit": kit, "device": device, "polarity": 1, "length_um": length,
              "width_um": 1.0, "fingers": 1, "corner": corner, "process": "tt",
              "temperature_c": 25, "vdd": 1.8, "models": ["square law"], "ngspice": "none",
              "frequency_hz": 10e6, "columns": list(data)}
    off = int(np.argmin(np.abs(vgs)))
    with open(path, "wb") as stream:
        np.savez(stream, header=np.array(json.dumps(header)), vgs=vgs, vds=vds, vbs=vbs,
                 cdd_off=data["cdd"][off], **data)
