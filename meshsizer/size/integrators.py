"""Both integrators from the capacitor sizing: switches, unit capacitor arrays and the switched-capacitor CMFB."""

import argparse
import json
from pathlib import Path

from meshsizer import sizing_file, spec

PORTS = {
    "int1": ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "VREFP", "VREFN", "VBN",
             "P1", "P1D", "P1DB", "P2", "SELPP", "SELPN", "SELNP", "SELNN"],
    "int2": ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "VREFP", "VREFN", "VBN",
             "P1", "P1D", "P1DB", "P2", "P2D", "SELPP", "SELPN", "SELNP", "SELNN"],
}


# the integrator's net on each of the OTA's pins
OTA_NETS = {"INP": "SUMP", "INN": "SUMN"}
REQUIRED = {"integrators": ("cmfb_sense_units", "cmfb_refresh_units", "reference_hold_units",
                            "cmfb_nmos_width_um", "cmfb_pmos_width_um", "nmos_length_um", "pmos_length_um")}


class SizingError(RuntimeError):
    pass


class Builder:
    def __init__(self, targets, capacitors):
        self.kit = targets["kit"]
        self.switches = {switch["name"]: switch for switch in capacitors["switches"]}
        self.side_um = capacitors["unit"]["side_um"]
        self.devices = []
        self.capacitors = []

    def switch(self, role, kind, a, b, gate, name):
        if role not in self.switches or kind not in self.switches[role]["w_um"]:
            raise SizingError(f"the capacitor sizing has no {kind} switch {role}")
        w = self.switches[role]["w_um"][kind]
        length = self.switches[role]["l_um"][kind]
        self.mos(name, kind, a, gate, b, w, length)

    def mos(self, name, kind, drain, gate, source, w, length):
        model = self.kit["nmos"] if kind == "nmos" else self.kit["pmos"]
        bulk = "VSS" if kind == "nmos" else "VDD"
        self.devices.append({"name": name, "model": model, "drain": drain, "gate": gate, "source": source,
                             "bulk": bulk, "w_um": w, "l_um": length, "ng": 1})

    def transmission_gate(self, role, a, b, gate, gate_bar, name):
        self.switch(role, "nmos", a, b, gate, f"{name}N")
        self.switch(role, "pmos", a, b, gate_bar, f"{name}P")

    def array(self, name, plus, minus, units):
        # top plate (PLUS, Metal3) on the side that does not drive, so its smaller parasitic is there
        for index in range(units):
            self.capacitors.append({"name": f"{name}_{index}", "plus": plus, "minus": minus,
                                    "w_um": self.side_um, "l_um": self.side_um})


def cmfb(builder, settings):
    """Sense capacitors from each output to CMC, refreshed on phase 1 by capacitors charged to VCM - VBN on phase 2."""
    wn, wp = settings["cmfb_nmos_width_um"], settings["cmfb_pmos_width_um"]
    ln, lp = settings["nmos_length_um"], settings["pmos_length_um"]
    for side in "PN":
        out, refresh_out, refresh_cmc = f"OUT{side}", f"RO{side}", f"RC{side}"
        builder.array(f"CC{side}", "CMC", out, settings["cmfb_sense_units"])
        builder.array(f"CR{side}", refresh_cmc, refresh_out, settings["cmfb_refresh_units"])
        builder.mos(f"MRO{side}N", "nmos", refresh_out, "P1D", out, wn, ln)
        builder.mos(f"MRO{side}P", "pmos", refresh_out, "P1DB", out, wp, lp)
        builder.mos(f"MRC{side}", "nmos", refresh_cmc, "P1", "CMC", wn, ln)
        builder.mos(f"MRV{side}", "nmos", refresh_out, "P2", "VCM", wn, ln)
        builder.mos(f"MRB{side}", "nmos", refresh_cmc, "P2", "VBN", wn, ln)
    builder.array("CB", "VBN", "VSS", settings["reference_hold_units"])


# The P path charges the summing node on the OTA's INN pin, whose integrating capacitor ends on
# OUTP, so that OUTP - OUTN integrates INP - INN.
def int1(builder, units):
    for side, other, select_p, select_n in (("P", "N", "SELPP", "SELNP"), ("N", "P", "SELPN", "SELNN")):
        bottom, top, summing = f"B{side}", f"T{side}", f"SUM{other}"
        builder.transmission_gate("int1_input", f"IN{side}", bottom, "P1D", "P1DB", f"MI{side}")
        builder.switch("int1_refp", "pmos", "VREFP", bottom, select_p, f"MRP{side}")
        builder.switch("int1_refn", "nmos", "VREFN", bottom, select_n, f"MRN{side}")
        builder.switch("int1_top", "nmos", top, "VCM", "P1", f"MT{side}")
        builder.switch("int1_sum", "nmos", top, summing, "P2", f"MS{side}")
        builder.array(f"CS{side}", top, bottom, units["cs1"])
        builder.array(f"CI{side}", summing, f"OUT{side}", units["ci1"])


def int2(builder, units):
    for side, other, select_p, select_n in (("P", "N", "SELPP", "SELNP"), ("N", "P", "SELPN", "SELNN")):
        bottom, dac, top, summing = f"B{side}", f"D{side}", f"T{side}", f"SUM{other}"
        builder.transmission_gate("int2_input", f"IN{side}", bottom, "P1D", "P1DB", f"MI{side}")
        builder.switch("int2_return", "nmos", bottom, "VCM", "P2D", f"MV{side}")
        builder.switch("int2_dac_reset", "nmos", dac, "VCM", "P1D", f"MD{side}")
        builder.switch("int2_refp", "pmos", "VREFP", dac, select_p, f"MRP{side}")
        builder.switch("int2_refn", "nmos", "VREFN", dac, select_n, f"MRN{side}")
        builder.switch("int2_top", "nmos", top, "VCM", "P1", f"MT{side}")
        builder.switch("int2_sum", "nmos", top, summing, "P2", f"MS{side}")
        builder.array(f"CS{side}", top, bottom, units["cs2"])
        builder.array(f"CD{side}", top, dac, units["cdac2"])
        builder.array(f"CI{side}", summing, f"OUT{side}", units["ci2"])


def ota_pins(ota_ports):
    """The OTA's instance nets, in the order of the OTA sizing's ports."""
    missing = [pin for pin in ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMC", "VBN") if pin not in ota_ports]
    if missing:
        raise SizingError(f"the OTA sizing has no port {', '.join(missing)}")
    return [OTA_NETS.get(pin, pin) for pin in ota_ports]


def size(targets, capacitors, ota, cell):
    settings = targets["integrators"]
    builder = Builder(targets, capacitors)
    {"int1": int1, "int2": int2}[cell](builder, capacitors["units_per_side"])
    cmfb(builder, settings)
    return {
        "cell": cell,
        "ports": PORTS[cell],
        "devices": builder.devices,
        "capacitors": builder.capacitors,
        "ota": {"name": "XOTA", "cell": ota["cell"], "pins": ota_pins(ota["ports"])},
        "coefficients": capacitors["coefficients"],
    }


def main():
    parser = argparse.ArgumentParser(description="size both integrators from the capacitor sizing")
    parser.add_argument("design")
    parser.add_argument("capacitors")
    parser.add_argument("ota1")
    parser.add_argument("ota2")
    parser.add_argument("loads", help="the OTA load check, which must have passed")
    parser.add_argument("output_folder")
    args = parser.parse_args()
    targets = spec.load(args.design, REQUIRED)
    capacitors = sizing_file.read_json(args.capacitors, ("unit", "units_per_side", "switches", "coefficients"), SizingError)
    otas = {cell: sizing_file.read_json(path, ("ports", "cell"), SizingError)
            for cell, path in (("int1", args.ota1), ("int2", args.ota2))}
    sizing_file.read_json(args.loads, ("real", "rows"), SizingError)
    for cell in ("int1", "int2"):
        sizing = size(targets, capacitors, otas[cell], cell)
        path = Path(args.output_folder) / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(sizing, indent=1) + "\n")
        print(f"{cell}: {len(sizing['devices'])} MOSFETs and its OTA's, {len(sizing['capacitors'])} cap_cmim units")


if __name__ == "__main__":
    main()
