"""Drive currents, capacitances and 50 % delays of logic stages, from the logic sweep."""

import math

import numpy as np

from meshsizer import sizing_file


class StageError(RuntimeError):
    pass


def point_key(corner, temp_c, vdd):
    return (corner, float(temp_c), round(float(vdd), 6))


class Devices:
    """Per-um figures of each model at each swept operating point, interpolated in length."""

    def __init__(self, path):
        data = sizing_file.read_json(path, ("records",), StageError)
        if not isinstance(data["records"], list):
            raise StageError(f"logic sweep {path} holds no list of records")
        self.curves = {}
        for record in data["records"]:
            try:
                key = point_key(record["corner"], record["temp_c"], record["vdd"]) + (record["model"],)
                row = (float(record["l_um"]), float(record["current_a_per_um"]),
                       float(record["gate_f_per_um"]), float(record["drain_f_per_um"]))
            except (KeyError, TypeError, ValueError) as error:
                raise StageError(f"logic sweep {path} has a record that cannot be read: {error}") from None
            if not all(math.isfinite(value) and value > 0 for value in row):
                raise StageError(f"logic sweep {path} has a record with a figure that is not finite and positive: {record}")
            self.curves.setdefault(key, []).append(row)
        for key, rows in self.curves.items():
            self.curves[key] = np.array(sorted(rows))

    def _at(self, point, model, length, column):
        key = point_key(*point) + (model,)
        if key not in self.curves:
            raise StageError(f"the logic sweep has no {model} at {point[0]}, {point[1]} C, {point[2]} V")
        rows = self.curves[key]
        lengths = rows[:, 0]
        if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
            raise StageError(f"{model}: L = {length} um is outside the swept {lengths[0]} to {lengths[-1]} um")
        # current goes about as 1/L and capacitance as L, so both are interpolated in log-log
        return float(np.exp(np.interp(np.log(length), np.log(lengths), np.log(rows[:, column]))))

    def current(self, point, model, width, length):
        return width * self._at(point, model, length, 1)

    def gate(self, point, model, width, length):
        return width * self._at(point, model, length, 2)

    def drain(self, point, model, width, length):
        return width * self._at(point, model, length, 3)


def delay(capacitance, current, swing):
    """Time for a current to move a capacitance through a swing."""
    if current <= 0:
        raise StageError(f"a stage has no drive current ({current:g} A)")
    return capacitance * swing / current
