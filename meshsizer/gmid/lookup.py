"""Lookups in the gm/ID tables: any quantity against gm/ID, VGS or ID/W."""

from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from meshsizer import kit
from meshsizer.gmid.sweep import QUANTITIES

AXES = ("temperatures", "lengths_um", "vds", "vsb")

# Currents and conductances change exponentially with VSB and VGS in weak inversion,
# so they are interpolated in their logarithm.
LOGARITHMIC = ("ids", "gm", "gds", "gmb", "cgg", "noise_low", "noise_high")


class TableError(RuntimeError):
    pass


class RangeError(TableError):
    pass


def derived(raw, width_um):
    """Quantities per unit width and the usual ratios, from the raw PSP values."""
    ids = np.maximum(raw["ids"], 1e-30)
    gm = raw["gm"]
    cgg = np.maximum(raw["cgg"], 1e-30)
    return {
        "vgs": raw["vgs"],
        "id": ids,
        "gm_id": gm / ids,
        "id_w": ids / width_um,
        "gm_gds": gm / np.maximum(raw["gds"], 1e-30),
        "gds_id": raw["gds"] / ids,
        "gmb_gm": raw["gmb"] / np.maximum(gm, 1e-30),
        "ft": gm / (2 * np.pi * cgg),
        "cgg_w": cgg / width_um,
        "cgs_w": raw["cgs"] / width_um,
        "cgd_w": raw["cgd"] / width_um,
        "vth": raw["vth"],
        "vdsat": raw["vdss"],
        # drain current noise per unit width at the table's two noise frequencies
        "noise_low_w": raw["noise_low"] / width_um,
        "noise_high_w": raw["noise_high"] / width_um,
    }


class Table:
    def __init__(self, path, kit_name="ihp-sg13g2"):
        kit.kit_root(kit_name)
        path = Path(path)
        if not path.is_file():
            raise TableError(f"gm/ID table {path} is missing: run 'make tables' first")
        try:
            data = np.load(path, allow_pickle=False)
            self.device = str(data["device"])
            self.kit = str(data["kit"])
            self.run = str(data["run"])
            self.corners = [str(c) for c in data["corners"]]
            self.axes = [np.asarray(data[a], dtype=float) for a in AXES]
            self.vgs = np.asarray(data["vgs"], dtype=float)
            self.sweep_width_um = float(data["width_um"])
            self.raw = {q: np.asarray(data[q], dtype=float) for q in QUANTITIES}
        except (KeyError, ValueError, OSError) as error:
            raise TableError(f"gm/ID table {path} cannot be read: {error}") from None
        if self.kit != kit_name:
            raise TableError(f"gm/ID table {path} was swept on {self.kit}, not {kit_name}")
        expected = (len(self.corners), *(len(a) for a in self.axes), len(self.vgs))
        for q, values in self.raw.items():
            if values.shape != expected:
                raise TableError(f"gm/ID table {path}: {q} has shape {values.shape}, expected {expected}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"gm/ID table {path}: {q} holds values that are not finite")

    def curves(self, corner, temp, l_um, vds, vsb=0.0):
        """Every derived quantity against VGS at one bias point, interpolated linearly between grid points."""
        if corner not in self.corners:
            raise TableError(f"{self.device}: no corner '{corner}' in the table (has {', '.join(self.corners)})")
        point = []
        for name, axis, value in zip(AXES, self.axes, (temp, l_um, vds, vsb)):
            low, high = axis.min(), axis.max()
            if not low - 1e-9 <= value <= high + 1e-9:
                raise RangeError(f"{self.device}: {name} = {value} is outside the swept range {low} to {high}")
            point.append(min(max(value, low), high))
        corner_index = self.corners.index(corner)
        raw = {"vgs": self.vgs}
        for q, values in self.raw.items():
            grid = values[corner_index]
            # a length of one on an axis cannot be interpolated, so it is indexed instead
            axes, keep = [], []
            for axis, value in zip(self.axes, point):
                if len(axis) == 1:
                    keep.append(0)
                else:
                    keep.append(slice(None))
                    axes.append(axis)
            grid = grid[tuple(keep)]
            coordinates = [value for axis, value in zip(self.axes, point) if len(axis) > 1]
            if axes:
                if q in LOGARITHMIC:
                    grid = np.exp(RegularGridInterpolator(axes, np.log(np.maximum(grid, 1e-30)))(coordinates)[0])
                else:
                    grid = RegularGridInterpolator(axes, grid)(coordinates)[0]
            raw[q] = grid
        return derived(raw, self.sweep_width_um)

    def _branch(self, curves):
        # strong-inversion side of the gm/ID peak, where gm/ID falls with VGS
        peak = int(np.argmax(curves["gm_id"]))
        return slice(peak, None)

    def at_gm_id(self, quantity, gm_id, corner, temp, l_um, vds, vsb=0.0):
        curves = self.curves(corner, temp, l_um, vds, vsb)
        if quantity not in curves:
            raise TableError(f"unknown quantity '{quantity}' (known: {', '.join(sorted(curves))})")
        branch = self._branch(curves)
        x = curves["gm_id"][branch][::-1]
        if not x.min() <= gm_id <= x.max():
            raise RangeError(f"{self.device}: gm/ID = {gm_id} is outside the swept range {x.min():.3g} to {x.max():.3g}")
        return float(np.interp(gm_id, x, curves[quantity][branch][::-1]))

    def at_vgs(self, quantity, vgs, corner, temp, l_um, vds, vsb=0.0):
        curves = self.curves(corner, temp, l_um, vds, vsb)
        if quantity not in curves:
            raise TableError(f"unknown quantity '{quantity}'")
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise RangeError(f"{self.device}: VGS = {vgs} is outside the swept range {self.vgs[0]} to {self.vgs[-1]}")
        return float(np.interp(vgs, self.vgs, curves[quantity]))

    def at_id_w(self, quantity, id_w, corner, temp, l_um, vds, vsb=0.0):
        curves = self.curves(corner, temp, l_um, vds, vsb)
        branch = self._branch(curves)
        x = curves["id_w"][branch]
        if not x.min() <= id_w <= x.max():
            raise RangeError(f"{self.device}: ID/W = {id_w} is outside the swept range {x.min():.3g} to {x.max():.3g}")
        return float(np.interp(id_w, x, curves[quantity][branch]))

    def width_um(self, drain_current, gm_id, corner, temp, l_um, vds, vsb=0.0):
        return drain_current / self.at_gm_id("id_w", gm_id, corner, temp, l_um, vds, vsb)

    def gm_id_for_ft(self, ft, corner, temp, l_um, vds, vsb=0.0):
        curves = self.curves(corner, temp, l_um, vds, vsb)
        branch = self._branch(curves)
        x = curves["ft"][branch]
        if not x.min() <= ft <= x.max():
            raise RangeError(f"{self.device}: fT = {ft:.3g} Hz is outside the swept range {x.min():.3g} to {x.max():.3g}")
        return float(np.interp(ft, x, curves["gm_id"][branch]))


def load(folder, device, kit_name="ihp-sg13g2"):
    return Table(Path(folder) / f"{device}.npz", kit_name)


def load_devices(folder, kit_targets):
    """The tables of the kit's nmos and pmos, keyed "nmos" and "pmos"."""
    return {kind: load(folder, kit_targets[kind], kit_targets["name"]) for kind in ("nmos", "pmos")}
