import numpy as np

# the channel is taken as inverted, and the gate oxide as facing the channel rather than
# the bulk, while the gate is this far beyond the nearer end of the channel
INVERSION_V = 0.5

GROUND = ("0", "gnd")


def waveform(nets, name):
    if name in GROUND:
        return None
    if name not in nets:
        raise ValueError(f"no waveform of net {name}")
    return nets[name]


def peaks(kind, terminals, nets, length):
    """Largest magnitude of each terminal pair of one device over the record."""
    voltage = {}
    for terminal, net in terminals.items():
        values = waveform(nets, net)
        voltage[terminal] = np.zeros(length) if values is None else np.asarray(values, dtype=float)
        if voltage[terminal].shape != (length,):
            raise ValueError(f"net {net} has {voltage[terminal].size} points, not {length}")

    if kind == "cap":
        return {"plates": float(np.max(np.abs(voltage["top"] - voltage["bottom"])))}
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"no stress rule for a {kind}")

    gate, drain, source, bulk = (voltage[name] for name in ("gate", "drain", "source", "bulk"))
    if kind == "nfet":
        inverted = gate - np.minimum(drain, source) >= INVERSION_V
    else:
        inverted = np.maximum(drain, source) - gate >= INVERSION_V
    outside = ~inverted
    return {
        "gs": float(np.max(np.abs(gate - source))),
        "gd": float(np.max(np.abs(gate - drain))),
        "ds": float(np.max(np.abs(drain - source))),
        "gb": float(np.max(np.abs(gate - bulk)[outside])) if outside.any() else 0.0,
    }


def device_peaks(devices, nets, length):
    """[(device, kind, {pair: peak})] for the MOS devices and capacitors; resistors carry no rating here."""
    return [(name, kind, peaks(kind, terminals, nets, length))
            for name, kind, terminals in devices if kind != "res"]


def worst(table):
    if not table:
        raise ValueError("no device to judge")
    name, _, pairs = max(table, key=lambda row: max(row[2].values()))
    pair = max(pairs, key=pairs.get)
    return name, pair, pairs[pair]
