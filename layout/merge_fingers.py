#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py    Extracted core with each device's fingers merged
# ============================================================================
# Magic writes every finger as a device of its own. The kit's MOS model takes
# a multi-finger device with its finger count and corrects the junctions for
# it, so per-finger devices overstate the drain capacitance and cost CPU time.
# Fingers are merged only where the schematic holds one multi-finger device.
# Devices that the schematic holds apart (the sink units) stay apart, and
# every wiring capacitor is kept.
#
# signoff's extraction writes pre_layout = 0 on every MOS, with which the
# kit's model drops about 0.15 fF/um of gate overlap a side and leaves the
# gate-to-contact fringe to the extractor. Magic supplies little of it, so
# every MOS here, merged or kept apart, gets pre_layout = 1 back.
import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Wire estimates of the core's own nets are in the extraction already
HEADER = ".param core_wires = 0\n"
PRE_LAYOUT = "1"


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise MergeError("not a number: %r" % text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_params(fields):
    nodes = [field for field in fields if "=" not in field]
    params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    return nodes, params


# ----------------------------------------------------------------------------
# Schematic, flattened
# ----------------------------------------------------------------------------
def read_subckts(text):
    subckts, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            ports, _ = split_params(fields[2:])
            current = subckts[fields[1].lower()] = ([p.lower() for p in ports], [])
        elif word == ".ends":
            current = None
        elif current is not None and word.startswith("x"):
            current[1].append(fields)
    return subckts


def flatten(subckts, name, nets, prefix, devices):
    ports, body = subckts[name]
    mapping = dict(zip(ports, nets))
    for fields in body:
        nodes, params = split_params(fields[1:])
        model = nodes[-1].lower()
        local = [mapping.get(n.lower(), prefix + n.lower()) for n in nodes[:-1]]
        if model in subckts:
            flatten(subckts, model, local, prefix + fields[0].lower() + "_", devices)
        elif model in MOS_MODELS:
            devices.append((local, model, params))


def schematic_devices(path, top):
    subckts = read_subckts(open(path).read())
    if top not in subckts:
        raise MergeError("no .subckt %s in %s" % (top, path))
    devices = []
    flatten(subckts, top, subckts[top][0], "", devices)
    return devices


def group_key(drain, gate, source, bulk, model, finger_w, length):
    return (frozenset((drain, source)), gate, bulk, model,
            round(finger_w * 1e9), round(length * 1e9))


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------
def merge(extracted_text, devices):
    """Returns the extracted netlist with each multi-finger device merged."""
    targets = {}
    for nets, model, params in devices:
        fingers = int(number(params.get("ng", "1")))
        width = number(params["w"])
        key = group_key(nets[0], nets[1], nets[2], nets[3], model,
                        width / fingers, number(params["l"]))
        targets.setdefault(key, []).append((nets, fingers))

    groups, kept, head, tail, subckt = {}, [], [], [], None
    for line in logical_lines(extracted_text):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subckt = fields[1]
            head.append(line)
            continue
        if subckt is None:
            head.append(line)
            continue
        if fields and fields[0].lower() == ".ends":
            tail.append(line)
            continue
        nodes, params = split_params(fields[1:]) if fields else ([], {})
        if len(nodes) == 5 and nodes[4].lower() in MOS_MODELS:
            drain, gate, source, bulk = [n.lower() for n in nodes[:4]]
            if int(number(params.get("ng", "1"))) != 1:
                raise MergeError("device already has fingers: " + line)
            key = group_key(drain, gate, source, bulk, nodes[4].lower(),
                            number(params["w"]), number(params["l"]))
            target = targets.get(key)
            if target and len(target) == 1 and target[0][1] > 1:
                groups.setdefault(key, []).append((fields[0], nodes, params))
                continue
            line = with_pre_layout(fields)
        kept.append(line)

    merged = []
    for key, fingers in groups.items():
        (nets, count), = targets[key]
        if len(fingers) != count:
            raise MergeError("%s: %d fingers extracted, %d in the schematic"
                             % ("/".join(nets[:3]), len(fingers), count))
        drain, gate, source, bulk = nets
        area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, nodes, params in fingers:
            flipped = nodes[0].lower() != drain
            for name in area:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if flipped else name
                area[name] += number(params.get(side, "0"))
        first = fingers[0]
        width = sum(number(params["w"]) for _, _, params in fingers)
        merged.append("%s %s %s %s %s %s ad=%.6gp pd=%.6gu as=%.6gp ps=%.6gu w=%.6gu l=%s ng=%d pre_layout=%s"
                      % (first[0], nodes_named(first[1], drain), gate,
                         nodes_named(first[1], source), bulk, first[1][4],
                         area["ad"] * 1e12, area["pd"] * 1e6, area["as"] * 1e12,
                         area["ps"] * 1e6, width * 1e6, first[2]["l"], count,
                         PRE_LAYOUT))
    missing = [key for key, target in targets.items()
               if len(target) == 1 and target[0][1] > 1 and key not in groups]
    if missing:
        raise MergeError("no extracted fingers for %d multi-finger devices" % len(missing))
    if not tail:
        raise MergeError("no .ends in the extracted netlist")
    return "\n".join([HEADER.rstrip()] + head + merged + kept + tail) + "\n"


def with_pre_layout(fields):
    """A kept MOS line with the kit's pre-layout overlap switched on."""
    kept = [field for field in fields if not field.lower().startswith("pre_layout=")]
    return " ".join(kept + ["pre_layout=" + PRE_LAYOUT])


def nodes_named(nodes, net):
    """The extracted spelling of a net, which the schematic has in lower case."""
    for node in nodes[:4]:
        if node.lower() == net:
            return node
    return net


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("out")
    parser.add_argument("--top", default="core")
    args = parser.parse_args()
    try:
        devices = schematic_devices(args.schematic, args.top)
        with open(args.extracted) as handle:
            text = merge(handle.read(), devices)
    except (MergeError, OSError, KeyError) as error:
        sys.exit("merge_fingers.py: %s" % error)
    with open(args.out, "w") as handle:
        handle.write(text)
    before = sum(1 for line in logical_lines(open(args.extracted).read())
                 if any(model in line for model in MOS_MODELS))
    after = sum(1 for line in text.splitlines() if any(model in line for model in MOS_MODELS))
    print("merge_fingers.py: %d MOS devices -> %d in %s" % (before, after, args.out))


if __name__ == "__main__":
    main()
