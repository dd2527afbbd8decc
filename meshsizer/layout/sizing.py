"""Device list of a cell, read from the sizing JSON and checked for what the PCells can draw."""

from dataclasses import dataclass

from meshsizer import sizing_file

MODELS = {"sg13_hv_nmos": ("nmosHV", 0.45), "sg13_hv_pmos": ("pmosHV", 0.40)}
MIN_FINGER_UM = 0.30
GRID_UM = 0.01


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    role: str

    @property
    def finger(self):
        return round(self.w / self.ng, 4)

    @property
    def pmos(self):
        return self.model.endswith("pmos")


@dataclass(frozen=True)
class Cell:
    name: str
    ports: list
    devices: list
    matched: list

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise LayoutError(f"cell {self.name} has no device {name}")


def on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def check(device, path):
    if device.model not in MODELS:
        raise LayoutError(f"device {device.name} in {path}: model {device.model} has no PCell here "
                          f"(known: {', '.join(MODELS)})")
    if device.ng < 1:
        raise LayoutError(f"device {device.name} in {path}: ng must be 1 or more, not {device.ng}")
    # The PCells draw fingers without contacts, and say nothing, below 0.3 um or off the 10 nm grid.
    if device.finger < MIN_FINGER_UM - 1e-9 or not on_grid(device.finger):
        raise LayoutError(f"device {device.name} in {path}: finger width {device.w}/{device.ng} = "
                          f"{device.finger} um must be at least {MIN_FINGER_UM} um and a multiple of 10 nm")
    minimum = MODELS[device.model][1]
    if device.l < minimum - 1e-9 or not on_grid(device.l):
        raise LayoutError(f"device {device.name} in {path}: l = {device.l} um must be at least {minimum} um "
                          "and a multiple of 10 nm")


def read(path):
    data = sizing_file.read(path, LayoutError)

    devices = []
    for entry in data["devices"]:
        try:
            device = Device(str(entry["name"]), entry["model"], entry["drain"], entry["gate"], entry["source"],
                            entry["bulk"], float(entry["w_um"]), float(entry["l_um"]), int(entry["ng"]),
                            entry.get("role", ""))
        except (TypeError, ValueError) as error:
            raise LayoutError(f"device {entry.get('name', '?')} in {path}: {error}") from None
        check(device, path)
        devices.append(device)

    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise LayoutError(f"sizing file {path} names a device twice")
    matched = [tuple(pair) for pair in data.get("matched", [])]
    cell = Cell(data["cell"], list(data["ports"]), devices, matched)
    for pair in matched:
        if len(pair) != 2:
            raise LayoutError(f"matched entry {list(pair)} in {path} is no pair")
        for name in pair:
            cell.device(name)
    return cell
