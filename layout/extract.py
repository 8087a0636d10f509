"""The core's own extracted netlist, built from Magic's.

Magic writes every finger as a device of its own and can't extract the
varicap. We join the fingers of each schematic device into one device, drop
shorted dummies, put the varicap back as the schematic has it, and keep
Magic's wiring capacitance as it is. Each device is named by its schematic
path with dots (xpair.xmn1), which ngspice takes as a plain name, so a probe
or altermod that names a device reaches the same one in the schematic and in
this netlist.
"""

import os
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KEPT = ("cap_cmim", "rhigh", "rppd", "rsil")
VARICAP = "sg13_hv_svaricap"
TOLERANCE = 0.01


class ExtractError(RuntimeError):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+"):
                if not lines:
                    raise ExtractError(f"{path}: continuation before any line")
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    return lines


def value(text):
    """A SPICE number with an optional scale suffix and unit letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?[a-zA-Z]*", text.lower())
    if not match:
        raise ExtractError(f"not a number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def split(line):
    """Name, nodes, model and parameters of an instance line."""
    fields = line.split()
    params = dict(field.split("=", 1) for field in fields if "=" in field)
    plain = [field for field in fields if "=" not in field]
    return plain[0], plain[1:-1], plain[-1], params


def subcircuits(paths):
    """Every .subckt of the given files: name to (ports, instance lines)."""
    found = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current:
                found[current][1].append(line)
    return found


def flatten(cells, name, path="", mapping=None, devices=None):
    """Leaf devices of a subcircuit: (path, model, nodes, parameters).

    Nets inside are named as the extraction names them, x1/n as x1_n.
    """
    ports, body = cells[name]
    mapping = mapping or {port: port.lower() for port in ports}
    devices = [] if devices is None else devices
    net_prefix = path.replace(".", "_") + "_" if path else ""
    for line in body:
        instance, nodes, model, params = split(line)
        nets = [mapping.get(node, f"{net_prefix}{node}").lower() for node in nodes]
        inner = f"{path}.{instance}".lower() if path else instance.lower()
        if model.lower() in cells:
            inner_ports = cells[model.lower()][0]
            flatten(cells, model.lower(), inner, dict(zip(inner_ports, nets)), devices)
        else:
            devices.append((inner, model.lower(), nets, params))
    return devices


def magic_devices(path, cell):
    """Ports, devices, capacitors and floating-net resistors of Magic's netlist of one cell."""
    ports, devices, wiring, floating = None, [], [], []
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
        elif words[0].lower() in (".ends", ".end"):
            continue
        elif words[0][0] in "Cc":
            wiring.append((words[1].lower(), words[2].lower(), value(words[3])))
        elif words[0][0] in "Xx":
            name, nets, model, params = split(line)
            devices.append((name, [net.lower() for net in nets], model, params))
        elif words[0].lower().startswith("rfloat") and words[2] == "0":
            # Magic ties a net that touches no device to ground through 1e15 ohm
            floating.append(words[1].lower())
        else:
            raise ExtractError(f"{path}: unexpected line {line!r}")
    if ports is None:
        raise ExtractError(f"{path}: no subcircuit {cell}")
    return ports, devices, wiring, floating


def terminals(model, nets):
    """(role, net) of each terminal; a MOS's drain and source share one role."""
    if model in MOS:
        drain, gate, source, body = nets
        return [("sd", drain), ("g", gate), ("sd", source), ("b", body)]
    return [(f"t{index}", net) for index, net in enumerate(nets)]


def signatures(devices, nets, name_of):
    """What each net touches: model, role and the names of the device's other terminals."""
    found = {net: set() for net in nets}
    for model, pins in devices:
        roles = terminals(model, pins)
        for index, (role, net) in enumerate(roles):
            if net in found:
                others = tuple(sorted((other_role, name_of(other)) for position, (other_role, other) in enumerate(roles)
                                      if position != index))
                found[net].add((model, role, others))
    return {net: frozenset(entries) for net, entries in found.items()}


def match_nets(schematic, extracted):
    """Names for the nets that Magic's netlist leaves unnamed.

    The extraction names every net that it can tell apart; the bank's units
    of one bit are interchangeable, so their plates come out unnamed. Each
    unnamed net is given the schematic net that touches the same devices in
    the same way, refining as names are given; among nets that cannot be told
    apart the first is taken, as they are alike.
    """
    sch_devices = [(model, nets) for _, model, nets, _ in schematic]
    mag_devices = [(model.lower(), nets) for _, nets, model, _ in extracted]
    sch_nets = {net for _, nets in sch_devices for net in nets}
    mag_nets = {net for _, nets in mag_devices for net in nets}
    mapping = {net: net for net in mag_nets & sch_nets}
    open_mag = sorted(mag_nets - sch_nets)
    open_sch = sorted(sch_nets - mag_nets)
    while open_mag:
        mag_sign = signatures(mag_devices, open_mag, lambda net: mapping.get(net, "?"))
        taken = set(mapping.values())
        sch_sign = signatures(sch_devices, open_sch, lambda net: net if net in taken else "?")
        groups = {}
        for net in open_mag:
            groups.setdefault(mag_sign[net], ([], []))[0].append(net)
        for net in open_sch:
            if sch_sign[net] in groups:
                groups[sch_sign[net]][1].append(net)
        unique = [(mag[0], sch[0]) for mag, sch in groups.values() if len(mag) == 1 and len(sch) == 1]
        alike = [(mag[0], sch[0]) for mag, sch in groups.values() if len(mag) > 1 and len(mag) == len(sch)]
        pairs = unique or alike[:1]
        if not pairs:
            stuck = [net for net in open_mag][:5]
            raise ExtractError(f"Magic's nets {stuck} match no schematic net")
        for mag, sch in pairs:
            mapping[mag] = sch
            open_mag.remove(mag)
            open_sch.remove(sch)
    return mapping


def mos_key(model, nets, params):
    drain, gate, source, body = nets
    return model, gate, body, frozenset((drain, source)), round(value(params["l"]) * 1e9)


def join(schematic, extracted):
    """Lines of the own netlist's devices, joining Magic's fingers per schematic device."""
    lines = []
    wanted = {}
    for name, model, nets, params in schematic:
        if model in MOS:
            key = mos_key(model, nets, params)
            if key in wanted:
                raise ExtractError(f"{name} and {wanted[key][0]} are parallel in the schematic; cannot tell them apart")
            wanted[key] = (name, value(params["w"]), nets)
    found = {key: [] for key in wanted}
    others = []
    for name, nets, model, params in extracted:
        model = model.lower()
        if model in MOS:
            drain, gate, source, _ = nets
            if drain == gate == source:
                continue
            key = mos_key(model, nets, params)
            if key not in found:
                raise ExtractError(f"Magic's {name} ({model} {' '.join(nets)}) matches no schematic device")
            found[key].append(params)
        else:
            others.append((name, nets, model, params))

    for key, (name, width, nets) in wanted.items():
        fingers = found[key]
        if not fingers:
            raise ExtractError(f"{name} is not in Magic's netlist")
        total = sum(value(params["w"]) for params in fingers)
        if abs(total - width) > TOLERANCE * width:
            raise ExtractError(f"{name}: {total * 1e6:.3f} um drawn, {width * 1e6:.3f} um in the schematic")
        sums = {field: sum(value(params.get(field, "0")) for params in fingers) for field in ("as", "ad", "ps", "pd")}
        model = key[0]
        lines.append(f"{name} {' '.join(nets)} {model} w={total * 1e6:.4g}u l={key[4] / 1000:g}u ng={len(fingers)}"
                     f" as={sums['as'] * 1e12:.4g}p ad={sums['ad'] * 1e12:.4g}p"
                     f" ps={sums['ps'] * 1e6:.4g}u pd={sums['pd'] * 1e6:.4g}u")

    passive = [(name, model, nets, params) for name, model, nets, params in schematic if model in KEPT]
    for name, nets, model, params in others:
        if model not in KEPT:
            raise ExtractError(f"Magic's {name} is a {model}, which the own netlist does not know")
        if len(set(nets[:2])) == 1:
            continue
        match = [entry for entry in passive if entry[1] == model and entry[2][:2] == nets[:2]]
        if len(match) != 1:
            raise ExtractError(f"Magic's {name} ({model} {' '.join(nets)}) matches {len(match)} schematic devices")
        passive.remove(match[0])
        fields = " ".join(f"{key}={text}" for key, text in params.items())
        lines.append(f"{match[0][0]} {' '.join(nets)} {model} {fields}")
    if passive:
        raise ExtractError(f"not in Magic's netlist: {', '.join(entry[0] for entry in passive)}")

    for name, model, nets, params in schematic:
        if model == VARICAP:
            fields = " ".join(f"{key}={text}" for key, text in params.items())
            lines.append(f"{name} {' '.join(nets)} {model} {fields}")
    return lines


def build(magic, cells_folder, cell, out):
    paths = [os.path.join(cells_folder, name) for name in sorted(os.listdir(cells_folder)) if name.endswith(".spice")]
    cells = subcircuits(paths)
    if cell not in cells:
        raise ExtractError(f"no schematic subcircuit {cell} in {cells_folder}")
    schematic = [device for device in flatten(cells, cell) if device[1] != "cparasitic"]
    ports, extracted, wiring, floating = magic_devices(magic, cell)
    if [port.lower() for port in ports] != [port.lower() for port in cells[cell][0]]:
        raise ExtractError(f"Magic's ports {ports} differ from the schematic's {cells[cell][0]}")
    named = match_nets([device for device in schematic if device[1] != VARICAP], extracted)
    extracted = [(name, [named[net] for net in nets], model, params) for name, nets, model, params in extracted]
    wiring = [(named.get(first, first), named.get(second, second), farads) for first, second, farads in wiring]
    lines = join(schematic, extracted)
    with open(out, "w") as handle:
        handle.write(f"* {cell}, own extraction from Magic's netlist; written by layout/extract.py\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        handle.write("\n".join(lines) + "\n")
        for number, (first, second, farads) in enumerate(wiring):
            handle.write(f"Cw{number} {first} {second} {farads:.6g}\n")
        for number, net in enumerate(floating):
            handle.write(f"Rfloat{number} {net} 0 1e15\n")
        handle.write(f".ends {cell}\n")
    return len(lines), sum(farads for _, _, farads in wiring)


def main():
    if len(sys.argv) != 5:
        print("usage: extract.py MAGIC.spice CELLS_FOLDER CELL OUT.spice")
        return 2
    try:
        devices, farads = build(*sys.argv[1:])
    except (ExtractError, OSError, KeyError) as error:
        print(f"extract failed: {error}")
        return 1
    print(f"{devices} devices, {farads * 1e15:.1f} fF of wiring capacitance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
