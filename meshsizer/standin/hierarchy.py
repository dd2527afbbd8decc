"""A device's terminal nodes in ngspice's flattened names, from the cell netlists and the bench's top instance."""

import re


class HierarchyError(RuntimeError):
    pass


def subcircuits(texts):
    """{name: {"ports": [...], "instances": {name: (nets, master, params)}}} of the netlists, names lower-case."""
    found, current = {}, None
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"ports": [word.lower() for word in words[2:] if "=" not in word], "instances": {}}
                found[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                params = " ".join(word for word in words[1:] if "=" in word)
                current["instances"][keyword] = ([net.lower() for net in nets[:-1]], nets[-1].lower(), params)
    return found


def top_instance(deck_text, name):
    """The nets and master of the bench's instance NAME."""
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0].lower() == name.lower():
            return [word.lower() for word in words[1:-1]], words[-1].lower()
    raise HierarchyError(f"the deck has no instance {name}")


def terminals(cells, deck_text, path):
    """The flattened nodes of the device at PATH (top instance first, the device last), its master and
    parameters."""
    names = [name.lower() for name in path]
    if len(names) < 2:
        raise HierarchyError(f"{'.'.join(path)}: a path needs the top instance and the device")
    nets, master = top_instance(deck_text, names[0])
    # node names that the parent level knows: at the top the bench's nets
    outer = {net: net for net in nets}
    prefix = names[0]
    for depth, name in enumerate(names[1:], 1):
        if master not in cells:
            raise HierarchyError(f"{'.'.join(path)}: no subcircuit {master}")
        cell = cells[master]
        if len(cell["ports"]) != len(nets):
            raise HierarchyError(f"{'.'.join(path)}: {master} has {len(cell['ports'])} ports, "
                                 f"its instance {len(nets)} nets")
        mapping = dict(zip(cell["ports"], (outer[net] for net in nets)))
        if name not in cell["instances"]:
            raise HierarchyError(f"{'.'.join(path)}: {master} has no instance {name}")
        inner_nets, inner_master, params = cell["instances"][name]

        def flat(net, mapping=mapping, prefix=prefix):
            return mapping.get(net, f"{prefix}.{net}")

        if depth == len(names) - 1:
            if len(inner_nets) != 4:
                raise HierarchyError(f"{'.'.join(path)}: a device with {len(inner_nets)} terminals, not 4")
            return [flat(net) for net in inner_nets], inner_master, params
        outer = {net: flat(net) for net in inner_nets}
        nets, master = inner_nets, inner_master
        prefix = f"{prefix}.{name}"
    raise HierarchyError(f"{'.'.join(path)}: not resolved")


def node_vector(node):
    """The vector that ngspice saves for a flattened node; ground is not saved."""
    if re.fullmatch(r"0|gnd", node):
        raise HierarchyError("ground has no vector")
    return f"v({node})"
