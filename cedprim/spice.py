"""SPICE subcircuit text for the primitives."""


def number(value_um):
    """A length in um as SPICE text, with no trailing zeros."""
    text = f"{value_um:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def device(name, nodes, model, **parameters):
    words = [name, *nodes, model]
    words += [f"{key}={number(value) if isinstance(value, float) else value}" for key, value in parameters.items()]
    return " ".join(words)


def subcircuit(name, ports, lines, comment=None):
    text = []
    if comment:
        text.append(f"* {comment}")
    text.append(f".subckt {name} {' '.join(ports)}")
    text.extend(lines)
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"
