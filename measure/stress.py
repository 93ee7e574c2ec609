import numpy as np

GROUND = ("0", "gnd")

# the p-substrate under every n-well, on vss
SUBSTRATE = "0"


def waveform(nets, name):
    if name in GROUND:
        return None
    if name not in nets:
        raise ValueError(f"no waveform of net {name}")
    return nets[name]


def voltages(terminals, nets, length):
    """{terminal: waveform} of one device, ground as zeros."""
    voltage = {}
    for terminal, net in terminals.items():
        values = waveform(nets, net)
        voltage[terminal] = np.zeros(length) if values is None else np.asarray(values, dtype=float)
        if voltage[terminal].shape != (length,):
            raise ValueError(f"net {net} has {voltage[terminal].size} points, not {length}")
        if not np.isfinite(voltage[terminal]).all():
            raise ValueError(f"net {net} has a value that is not finite")
    return voltage


def peaks(kind, terminals, nets, length):
    """Largest magnitude of each terminal pair of one device over the record."""
    voltage = voltages(terminals, nets, length)

    if kind == "cap":
        return {"plates": float(np.max(np.abs(voltage["top"] - voltage["bottom"])))}
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"no stress rule for a {kind}")

    # gate to bulk counts on the accumulation side only. with the gate on the channel side of the
    # bulk the surface is either inverted, and the oxide holds the gate-to-channel voltage that gs
    # and gd judge, or depleted, and it holds at most K1*sqrt(phis + vcb): 0.9 V with the long-bin
    # K1 of the kit (0.54 nfet_01v8, 0.43 pfet_01v8), phis of 0.82 V and the channel 1.9 V beyond
    # the bulk. the 0.15 um nfet_01v8 bins fit K1 = 0.89 together with K2 = -0.12, which gives 1.2 V.
    gate, drain, source, bulk = (voltage[name] for name in ("gate", "drain", "source", "bulk"))
    accumulation = bulk - gate if kind == "nfet" else gate - bulk
    return {
        "gs": float(np.max(np.abs(gate - source))),
        "gd": float(np.max(np.abs(gate - drain))),
        "ds": float(np.max(np.abs(drain - source))),
        "gb": float(max(0.0, np.max(accumulation))),
    }


def forward_bias(kind, terminals, nets, length):
    """Largest forward bias of each junction of one MOS device and the sample where it falls:
    {junction: (volts, index)}. A reverse-biased junction reads negative, and a pfet's well, on
    its bulk terminal, also meets the substrate.
    """
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"no junction rule for a {kind}")
    voltage = voltages(dict(terminals, substrate=SUBSTRATE), nets, length)

    drain, source, bulk = (voltage[name] for name in ("drain", "source", "bulk"))
    if kind == "nfet":
        bias = {"source": bulk - source, "drain": bulk - drain}
    else:
        bias = {"source": source - bulk, "drain": drain - bulk, "well": voltage["substrate"] - bulk}
    return {junction: (float(values[np.argmax(values)]), int(np.argmax(values)))
            for junction, values in bias.items()}


def device_peaks(devices, nets, length):
    """[(device, kind, {pair: peak})] for the MOS devices and capacitors; resistors carry no rating here."""
    return [(name, kind, peaks(kind, terminals, nets, length))
            for name, kind, terminals in devices if kind != "res"]


def device_junctions(devices, nets, length):
    """[(device, kind, {junction: (volts, index)})] for the MOS devices."""
    return [(name, kind, forward_bias(kind, terminals, nets, length))
            for name, kind, terminals in devices if kind in ("nfet", "pfet")]


def worst(table):
    if not table:
        raise ValueError("no device to judge")
    name, _, pairs = max(table, key=lambda row: max(row[2].values()))
    pair = max(pairs, key=pairs.get)
    return name, pair, pairs[pair]


def worst_junction(table):
    """(device, junction, volts, index) of the largest forward bias."""
    if not table:
        raise ValueError("no device to judge")
    rows = [(name, junction, volts, index)
            for name, _, junctions in table for junction, (volts, index) in junctions.items()]
    return max(rows, key=lambda row: row[2])
