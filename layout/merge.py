"""The extracted slice with each transistor's fingers joined again.

Magic's extraction (signoff extract) gives every gate finger of a kit PCell as its own transistor, so the slice
simulates 223 PSP instances where its schematic has 86. Fingers of one device share drain, gate, source, bulk,
model and length; here they become one transistor with the widths, junction areas and perimeters added and ng
set to the number of fingers, as the schematic writes it. Every wiring capacitor is kept as extracted.
Run: python3 layout/merge.py build/extracted/slice.spice build/extracted/slice_merged.spice (make extracted)."""
import argparse
import re
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unread value {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def merge(lines):
    """Lines of one flat subcircuit in, the same with each device's fingers joined."""
    devices, order, out = {}, [], []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or not any(w.startswith("sg13_") for w in words):
            out.append(line)
            continue
        model_at = next(i for i, w in enumerate(words) if w.startswith("sg13_"))
        if model_at != 5:
            raise ValueError(f"not a four-terminal transistor: {line.strip()}")
        drain, gate, source, bulk, model = words[1:6]
        parameters = dict(word.split("=", 1) for word in words[6:])
        if "ng" in parameters or "m" in parameters:
            raise ValueError(f"already a multi-finger device: {line.strip()}")
        # one orientation per device: the drain is the lower of the two channel nets by name
        flipped = source < drain
        if flipped:
            drain, source = source, drain
            parameters = {SWAPPED.get(key, key): text for key, text in parameters.items()}
        key = (model, drain, gate, source, bulk, parameters["l"])
        if key not in devices:
            devices[key] = {"name": words[0], "fingers": 0, **{name: 0.0 for name in SUMMED}, "rest": parameters}
            order.append(key)
            out.append(key)
        device = devices[key]
        device["fingers"] += 1
        for name in SUMMED:
            device[name] += value(parameters[name])
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, drain, gate, source, bulk, length = item
            device = devices[item]
            sizes = " ".join(f"{name}={device[name]:.6g}" for name in ("ad", "pd", "as", "ps", "w"))
            layout = device["rest"].get("pre_layout", "0")
            text.append(f"{device['name']} {drain} {gate} {source} {bulk} {model} {sizes} l={length} "
                        f"ng={device['fingers']} pre_layout={layout}\n")
        else:
            text.append(item)
    return text, len(devices)


def main():
    parser = argparse.ArgumentParser(description="join the fingers of the extracted slice's transistors")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args()
    lines = args.extracted.read_text().splitlines(keepends=True)
    text, count = merge(lines)
    args.merged.write_text(f"* {args.extracted.name} with each transistor's fingers joined by layout/merge.py ({count} devices)\n"
                           + "".join(text))


if __name__ == "__main__":
    main()
