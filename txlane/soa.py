"""Safe-operating checks of every kit device in a transient run, against the limits of its model."""

import pathlib
import re

import numpy as np

# terminal pairs and the most each may see, volts
MOS_THIN = [(("d", "g"), 1.6), (("d", "s"), 1.6), (("d", "b"), 1.6), (("g", "s"), 1.6), (("g", "b"), 1.6), (("s", "b"), 1.6)]
MOS_THICK = [(("d", "s"), 3.0), (("d", "g"), 3.0), (("g", "s"), 3.0), (("g", "b"), 3.0), (("d", "b"), 1.6), (("s", "b"), 1.6)]
LIMITS = {
    "sg13_lv_nmos": MOS_THIN, "sg13_lv_pmos": MOS_THIN,
    "sg13_hv_nmos": MOS_THICK, "sg13_hv_pmos": MOS_THICK,
}
# vce_max holds while the device conducts; vbe_max and vbc_max always
HBT = {"npn13g2": {"vce": 1.6, "vbe": 1.6, "vbc": 5.1}, "npn13g2v": {"vce": 2.2, "vbe": 1.6, "vbc": 7.0}}
CONDUCTING_AMPS = 1e-6
FAILURES = re.compile(r"(?m)^(Error\b.*|.*simulation\(s\) aborted.*|.*[Tt]imestep too small.*)$")


def voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def collector_current(device):
    return f"@q.{device.path}.q{device.model}[ic]"


def checks(device):
    """(name, ngspice expression of the worst value over the run, limit) for one device."""
    nodes = device.nodes
    if device.model in LIMITS:
        return [(f"{a}{b}", f"vecmax(abs({voltage(nodes[a])}-{voltage(nodes[b])})*soa_window)", limit) for (a, b), limit in LIMITS[device.model]]
    limits = HBT[device.model]
    current = collector_current(device)
    vce = f"({voltage(nodes['c'])}-{voltage(nodes['e'])})"
    return [
        ("ce", f"vecmax({vce}*({current} gt {CONDUCTING_AMPS})*soa_window)", limits["vce"]),
        ("be", f"vecmax(abs({voltage(nodes['b'])}-{voltage(nodes['e'])})*soa_window)", limits["vbe"]),
        ("bc", f"vecmax(abs({voltage(nodes['b'])}-{voltage(nodes['c'])})*soa_window)", limits["vbc"]),
    ]


def control_lines(devices):
    """ngspice control lines that print 'soa INDEX CHECK VALUE' for every check of every device.

    The vector soa_window (1 where the run is judged, else 0) must exist before these lines.
    """
    lines = []
    for index, device in enumerate(devices):
        for name, expression, _limit in checks(device):
            lines += [f"let soa_value = {expression}", f"echo soa {index} {name} $&soa_value"]
    return lines


def read(log_text, devices):
    """Worst value of every check, by (device index, check name). A missing check is an error."""
    found = {}
    for index, name, value in re.findall(r"(?m)^soa (\d+) (\w+) (\S+)\s*$", log_text):
        found[int(index), name] = float(value)
    expected = {(index, name) for index, device in enumerate(devices) for name, _expression, _limit in checks(device)}
    if missing := expected - set(found):
        raise ValueError(f"{len(missing)} safe-operating checks printed no value")
    return found


def violations(log_text, devices):
    """Devices over a limit, each once, with the checks it fails."""
    found, over = read(log_text, devices), {}
    for index, device in enumerate(devices):
        for name, _expression, limit in checks(device):
            if found[index, name] > limit:
                over.setdefault(device.path, []).append(f"{name} {found[index, name]:.3f} > {limit}")
    return over


def simulation_failure(log_text):
    match = FAILURES.search(log_text)
    return match[1].strip() if match else ""


# checks on the run's own vectors

def read_raw(path):
    """Vectors of an ngspice binary raw file holding one real plot, by lower-case name."""
    data = pathlib.Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not an ngspice binary raw file")
    fields, names = {}, []
    lines = data[:marker].decode(errors="replace").splitlines()
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            names = [entry.split()[1].lower() for entry in lines[number + 1:] if len(entry.split()) >= 3]
            break
    if "real" not in fields.get("flags", "") or not names:
        raise ValueError(f"{path} holds no real vectors")
    count, points = int(fields["no. variables"]), int(fields["no. points"])
    if count != len(names) or len(data) - marker - 8 < 8 * count * points:
        raise ValueError(f"{path} is cut short: {count} vectors of {points} points announced")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=marker + 8).reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def _vector(table, name, device):
    if name not in table:
        raise ValueError(f"{device.path}: no vector {name} in the run")
    return table[name]


def worst_values(table, devices, window):
    """Worst value of every check of every device where window holds, by (device index, check name)."""
    zero = np.zeros(int(np.count_nonzero(window)))

    def node(device, terminal):
        name = voltage(device.nodes[terminal])
        return zero if name == "0" else _vector(table, name.lower(), device)[window]

    found = {}
    for index, device in enumerate(devices):
        if device.model in LIMITS:
            for (a, b), _limit in LIMITS[device.model]:
                found[index, f"{a}{b}"] = float(np.max(np.abs(node(device, a) - node(device, b)), initial=0.0))
            continue
        current = _vector(table, f"i({collector_current(device)})", device)[window]
        vce = node(device, "c") - node(device, "e")
        found[index, "ce"] = float(np.max(np.where(current > CONDUCTING_AMPS, vce, 0.0), initial=0.0))
        found[index, "be"] = float(np.max(np.abs(node(device, "b") - node(device, "e")), initial=0.0))
        found[index, "bc"] = float(np.max(np.abs(node(device, "b") - node(device, "c")), initial=0.0))
    return found


def violations_in(table, devices, window):
    """Devices over a limit in the run's vectors, each once, with the checks it fails."""
    if not np.any(window):
        raise ValueError("the safe-operating window holds no time point")
    found, over = worst_values(table, devices, window), {}
    for index, device in enumerate(devices):
        for name, _expression, limit in checks(device):
            if found[index, name] > limit:
                over.setdefault(device.path, []).append(f"{name} {found[index, name]:.3f} > {limit}")
    return over
