from pathlib import Path

from measure.waveform import read_text

# kit devices and how many terminals they have, in their order on the instance line
KINDS = {"nfet": ("drain", "gate", "source", "bulk"), "pfet": ("drain", "gate", "source", "bulk"),
         "cap": ("top", "bottom"), "res": ("first", "second", "bulk")}


# thick-oxide transistors, rated for 5 V across their gate oxide; the others are the 1.8 V thin oxide
THICK = ("g5v0d10v5", "05v0_nvt", "03v3_nvt")


def kind_of(model):
    name = model.lower()
    if not name.startswith("sky130_fd_pr__"):
        return None
    name = name[len("sky130_fd_pr__"):]
    for kind in ("nfet", "pfet", "res"):
        if name.startswith(kind):
            return kind
    if name.startswith("cap_mim"):
        return "cap"
    raise ValueError(f"unknown kit device {model}")


def is_thick(model):
    return kind_of(model) in ("nfet", "pfet") and model.lower().endswith(THICK)


def read_subcircuits(paths):
    """Every .subckt in the files: {name: (ports, [(instance, nets, model)])}."""
    subcircuits = {}
    for path in paths:
        lines = []
        for line in read_text(path).splitlines():
            line = line.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation without a line")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"{path}: .subckt {words[1]} inside {current}")
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                names = [word.lower() for word in words if "=" not in word]
                if len(names) < 3:
                    raise ValueError(f"{path}: unreadable instance {line!r}")
                subcircuits[current][1].append((names[0], names[1:-1], names[-1]))
            elif current is not None and keyword[0] in "crl" and len(words) >= 4:
                continue  # an ideal capacitor, resistor or inductor, as a review run adds: no oxide or junction
            elif current is not None and not keyword.startswith("."):
                raise ValueError(f"{path}: {words[0]} in {current} is not a subcircuit instance")
        if current is not None:
            raise ValueError(f"{path}: .subckt {current} has no .ends")
    return subcircuits


def devices(subcircuits, name, path, connections):
    """Kit devices below one instance: [(device path, kind, model, {terminal: net})].

    connections maps the subcircuit's ports to nets of the level above; other nets
    get the instance path in front, as ngspice names them (xdut.xsample.gate).
    """
    if name not in subcircuits:
        raise ValueError(f"no subcircuit {name}")
    ports, instances = subcircuits[name]
    if set(ports) - set(connections):
        raise ValueError(f"{path}: ports {sorted(set(ports) - set(connections))} are not connected")

    def net(local):
        return connections[local] if local in ports else f"{path}.{local}"

    found = []
    for instance, nets, model in instances:
        kind = kind_of(model)
        if kind is None:
            if model not in subcircuits:
                raise ValueError(f"{path}.{instance}: no subcircuit {model}")
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(nets):
                raise ValueError(f"{path}.{instance}: {len(nets)} nets for {len(inner_ports)} ports of {model}")
            inner = {port: net(local) for port, local in zip(inner_ports, nets)}
            found += devices(subcircuits, model, f"{path}.{instance}", inner)
            continue
        terminals = KINDS[kind]
        if len(nets) != len(terminals):
            raise ValueError(f"{path}.{instance}: {len(nets)} nets for a {kind}")
        found.append((f"{path}.{instance}", kind, model, dict(zip(terminals, (net(local) for local in nets)))))
    return found


def read_devices(paths, name, path, connections):
    return devices(read_subcircuits([Path(item) for item in paths]), name, path, connections)
