"""Gate oxide voltages of every MOS device, from a flattened netlist and an ngspice ASCII raw file."""

from .measure import MeasureError

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}


# netlist

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_subcircuits(paths):
    """Subcircuit name -> (ports, instance lines), over every file given."""
    cells = {}
    top_lines = []
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise MeasureError(f"cannot read netlist {path}: {error.strerror}") from None
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0].startswith(".ends"):
                if current is None:
                    raise MeasureError(f"{path}: .ends without .subckt")
                cells[current[0]] = (current[1], current[2])
                current = None
            elif words[0].startswith("x"):
                (current[2] if current else top_lines).append(words)
        if current is not None:
            raise MeasureError(f"{path}: .subckt {current[0]} has no .ends")
    return cells, top_lines


def split_instance(words):
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) < 2:
        raise MeasureError(f"instance {words[0]} names no subcircuit")
    return words[0], nets[:-1], nets[-1]


def flatten(paths, top_instance, top_cell):
    """Every MOS device below the top instance, as (path, {d, g, s, b: node name})."""
    cells, top_lines = read_subcircuits(paths)
    if top_cell not in cells:
        raise MeasureError(f"no .subckt {top_cell} in the netlists")
    top = [words for words in top_lines if words[0] == top_instance]
    if len(top) != 1:
        raise MeasureError(f"expected one top instance {top_instance}, found {len(top)}")
    _, nets, cell = split_instance(top[0])
    if cell != top_cell:
        raise MeasureError(f"{top_instance} is a {cell}, not a {top_cell}")

    devices = []

    def expand(cell, path, mapping, depth):
        if depth > 20:
            raise MeasureError(f"hierarchy too deep at {path}")
        ports, body = cells[cell]
        for words in body:
            name, nets, child = split_instance(words)
            local = [mapping.get(net, f"{path}.{net}") for net in nets]
            if child in MOS_MODELS:
                if len(local) != 4:
                    raise MeasureError(f"{path}.{name}: a MOS device needs four nets")
                devices.append((f"{path}.{name}", dict(zip("dgsb", local))))
            elif child in cells:
                child_ports = cells[child][0]
                if len(child_ports) != len(local):
                    raise MeasureError(f"{path}.{name}: {len(local)} nets for {len(child_ports)} ports of {child}")
                expand(child, f"{path}.{name}", dict(zip(child_ports, local)), depth + 1)

    ports = cells[top_cell][0]
    if len(ports) != len(nets):
        raise MeasureError(f"{top_instance}: {len(nets)} nets for {len(ports)} ports of {top_cell}")
    expand(top_cell, top_instance, dict(zip(ports, nets)), 0)
    if not devices:
        raise MeasureError("the netlist holds no MOS device")
    return devices


# ngspice ASCII raw file

def read_raw(path):
    """Node name -> list of values, from the first plot of an ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    names, count, start = [], None, None
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise MeasureError(f"{path}: no variable count before the variable list")
            for entry in lines[index + 1:index + 1 + count]:
                fields = entry.split()
                if len(fields) < 3:
                    raise MeasureError(f"{path}: bad variable line {entry!r}")
                names.append(fields[1].lower())
        elif line.startswith("Values:"):
            start = index + 1
            break
    if count is None or start is None or len(names) != count:
        raise MeasureError(f"{path}: not an ASCII raw file")

    numbers = []
    for line in lines[start:]:
        if line.startswith(("Title:", "Plotname:")):
            break
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line.strip()!r}") from None
    if not numbers or len(numbers) % count:
        raise MeasureError(f"{path}: {len(numbers)} values do not fill {count} variables")

    data = {}
    for position, name in enumerate(names):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        data[key] = numbers[position::count]
    return data


def node_trace(data, node, length):
    if node in ("0", "gnd"):
        return [0.0] * length
    if node not in data:
        raise MeasureError(f"node {node} is not in the raw file")
    return data[node]


def worst_oxide(devices, data):
    """(largest |Vgs| or |Vgd|, device, 'gs' or 'gd') over every device and time point."""
    length = max(len(values) for values in data.values())
    worst = (-1.0, "", "")
    for name, nets in devices:
        gate = node_trace(data, nets["g"], length)
        for pair in ("s", "d"):
            other = node_trace(data, nets[pair], length)
            peak = max(abs(g - o) for g, o in zip(gate, other))
            if peak > worst[0]:
                worst = (peak, name, "g" + pair)
    return worst
