"""The device groups of the budget, found by their connections so that schematic and extraction both serve."""
from .netlist import NetlistError, cell_devices, mos, one_geometry, other_end, series_string, series_units


def detector_groups(text):
    devices = cell_devices(text, "det_pair")
    return {
        "main": mos(devices, "nfet", gate="rf", touches="det"),
        "replica": mos(devices, "nfet", gate="vgate", touches="ref"),
        "main_sinks": mos(devices, "nfet", gate="ibias", touches="det"),
        "replica_sinks": mos(devices, "nfet", gate="ibias", touches="ref"),
    }


def replica_tap(text):
    """Share of the replica's Vgs that its body sits above ref, with the divider's units from ref to
    the tap and from the tap to vgate, and one unit; a share of 0 and no units for a body on ref."""
    devices = cell_devices(text, "det_pair")
    bodies = {device.nodes[3] for device in mos(devices, "nfet", gate="vgate", touches="ref") if len(device.nodes) > 3}
    if len(bodies) != 1:
        raise NetlistError(f"the replica's bodies sit on {sorted(bodies)}, not on one net")
    body = bodies.pop()
    if body == "ref":
        return 0.0, 0, 0, None
    low = series_units(devices, "ref", body, "sky130_fd_pr__res")
    high = series_units(devices, body, "vgate", "sky130_fd_pr__res")
    unit = next(device for device in devices if device.model.lower().startswith("sky130_fd_pr__res") and "ref" in device.nodes[:2])
    return low / (low + high), low, high, unit


def input_pair(devices, kind, cell):
    """The devices gated by inp and by inn."""
    found = mos(devices, kind, gate="inp"), mos(devices, kind, gate="inn")
    if not all(found):
        raise NetlistError(f"the {cell} has no {kind} pair on inp and inn")
    return found


def ota_groups(text):
    devices = cell_devices(text, "ota")
    pair_p, pair_n = input_pair(devices, "pfet", "OTA")
    tails = set.intersection(*(device.channel for device in pair_p + pair_n))
    if len(tails) != 1:
        raise NetlistError("the OTA's input pair shares no single tail net")
    tail = tails.pop()
    groups = {"pair_p": pair_p, "pair_n": pair_n}

    # pair p drives the fold of the n side, whose cascode leads to outn
    for side, pair, output in (("p", pair_n, "outp"), ("n", pair_p, "outn")):
        folds = {other_end(device, tail) for device in pair}
        if len(folds) != 1:
            raise NetlistError(f"the {side} half of the input pair drains to {sorted(folds)}")
        fold = folds.pop()
        groups[f"sinks_{side}"] = [device for device in mos(devices, "nfet", touches=fold) if "vss" in device.channel]
        cascodes = mos(devices, "pfet", touches=output)
        if len(cascodes) != 1:
            raise NetlistError(f"{output} meets {len(cascodes)} PMOS cascodes, not one")
        load_node = other_end(cascodes[0], output)
        groups[f"loads_{side}"] = [device for device in mos(devices, "pfet", touches=load_node) if "vdd" in device.channel]
        groups[f"sense_{side}"] = mos(devices, "nfet", touches=load_node)
        groups[f"output_{side}"] = output
    return groups


def slicer_groups(text):
    devices = cell_devices(text, "slicer")
    pair, other = input_pair(devices, "nfet", "slicer")
    shared = set.intersection(*(device.channel for device in pair))
    drains = shared - set.union(*(device.channel for device in other))
    if len(drains) != 1:
        raise NetlistError(f"the slicer's inp devices share {sorted(shared)}, so their drain is unclear")
    drain = drains.pop()
    nmos_cross = [device for device in mos(devices, "nfet", touches=drain) if device not in pair]
    if len(nmos_cross) != 1:
        raise NetlistError(f"the slicer's node {drain} meets {len(nmos_cross)} latch devices, not one")
    latch = other_end(nmos_cross[0], drain)
    pmos_cross = [device for device in mos(devices, "pfet", touches=latch) if "vdd" in device.channel and device.gate != "clkg"]
    if len(pmos_cross) != 1:
        raise NetlistError(f"the slicer's latch node {latch} meets {len(pmos_cross)} PMOS latch devices, not one")
    return {"input_pair": pair, "nmos_cross": nmos_cross, "pmos_cross": pmos_cross}


def feedback_strings(text):
    """Units of Rin and Rf in each half, and one resistor unit to copy."""
    devices = cell_devices(text, "fbnet")
    ends = {"rin_n": ("det", "inn"), "rf_n": ("inn", "outp"), "rin_p": ("ref", "inp"), "rf_p": ("inp", "outn")}
    strings = {name: series_string(devices, start, end, "sky130_fd_pr__res") for name, (start, end) in ends.items()}
    counts = {name: sum(device.units for device in string) for name, string in strings.items()}
    if counts["rin_n"] != counts["rin_p"] or counts["rf_n"] != counts["rf_p"]:
        raise NetlistError(f"fbnet's halves differ: {counts}")

    # only the four strings set the ratio; the limiter's and fall sink's own devices are left out
    resistors = [device for string in strings.values() for device in string]
    shapes = {(device.model, device.w, device.l) for device in resistors}
    if len(shapes) != 1:
        raise NetlistError(f"fbnet mixes resistor units {sorted(shapes)}")
    return counts["rin_n"], counts["rf_n"], resistors[0]


def divider_string(text):
    """Units in the CMFB divider from outp to cmsense, and one unit to copy."""
    devices = cell_devices(text, "ota")
    resistors = [device for device in devices if "res_xhigh_po" in device.model.lower()]
    units = series_units(resistors, "outp", "cmsense", "sky130_fd_pr__res")
    if units != series_units(resistors, "outn", "cmsense", "sky130_fd_pr__res"):
        raise NetlistError("the CMFB divider's halves differ")
    unit = next(device for device in resistors if "outp" in device.nodes[:2])
    return units, unit


def shapes(groups):
    """(kind, w, l, units) of every device group."""
    return {name: one_geometry(devices, name) for name, devices in groups.items() if isinstance(devices, list)}
