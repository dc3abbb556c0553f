"""Offset budget of the chain, referred to the detector output."""
import dataclasses
import math

# Pelgrom coefficients of the threshold difference of a pair (V um)
PAIR_COEFFICIENT = {"nfet": 4.7e-3, "pfet": 8.3e-3}

# res_high_po and res_xhigh_po body mismatch of one unit (relative, um), the kit's sw_mm_* values
RESISTOR_COEFFICIENT = {"res_high_po": 2.06e-2, "res_xhigh_po": 4.64e-2}


class BudgetError(ValueError):
    pass


def kit_size_factor(kind, w, l):
    """The kit's growth of threshold mismatch for small devices (its delvto factors, w and l in um)."""
    if kind == "nfet":
        return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    if kind == "pfet":
        return (0.0230 * 8 / l + 0.9770) * (0.028 * 7 / w + 0.972) * (0.0005 * 56 / (w * l) + 0.9995)
    raise BudgetError(f"no mismatch model for {kind}")


def device_sigma(shape):
    """Threshold sigma of one group of units, (kind, w, l, units), against a perfect twin."""
    kind, w, l, units = shape
    if kind not in PAIR_COEFFICIENT:
        raise BudgetError(f"no mismatch model for {kind}")
    if min(w, l, units) <= 0:
        raise BudgetError(f"a {kind} of W {w} L {l} and {units} units has no area")
    return PAIR_COEFFICIENT[kind] / math.sqrt(2) * kit_size_factor(kind, w, l) / math.sqrt(w * l * units)


def resistor_sigma(model, w, l, units):
    """Relative sigma of a string of UNITS equal resistor units."""
    name = model.lower()
    key = "res_xhigh_po" if "res_xhigh_po" in name else "res_high_po" if "res_high_po" in name else None
    if key is None:
        raise BudgetError(f"no mismatch model for {model}")
    return RESISTOR_COEFFICIENT[key] / math.sqrt(w * l * units)


GROUPS = ("detector pair and step devices", "OTA input pair", "folding sinks", "cascode loads", "slicer", "fbnet and CMFB")


def group_key(name):
    """A group's name as it stands in a printed figure."""
    return "_".join("".join(character if character.isalnum() else " " for character in name.lower()).split())


def rss(*terms):
    return math.sqrt(sum(term * term for term in terms))


def current_source(shape, gm_over_id, current, gm_input):
    """Input-referred offset of a current source: its gm/ID times its sigma, times its current over the pair's gm."""
    return device_sigma(shape) * gm_over_id * current / gm_input


@dataclasses.dataclass
class Budget:
    groups: dict

    @property
    def sigma(self):
        return rss(*self.groups.values())

    def shares(self):
        """Each group's share of the variance, in percent."""
        total = self.sigma ** 2
        if total <= 0:
            raise BudgetError("the budget is empty")
        return {name: 100.0 * value ** 2 / total for name, value in self.groups.items()}


def slicer_sigma(input_pair, nmos_cross, pmos_cross, threshold_n, input_level):
    """Input-referred slicer offset. The cross pairs are divided by the input pair's gain by the time
    the latch takes over, G = 2 Vtn / (Vcm - Vtn) in square law, and the PMOS pair, which turns on
    after the NMOS pair, by G twice."""
    overdrive = input_level - threshold_n
    if overdrive <= 0:
        raise BudgetError(f"the slicer inputs at {input_level:.3f} V sit below the NMOS threshold {threshold_n:.3f} V")
    gain = 2 * threshold_n / overdrive
    return rss(math.sqrt(2) * device_sigma(input_pair), math.sqrt(2) * device_sigma(nmos_cross) / gain,
               math.sqrt(2) * device_sigma(pmos_cross) / gain ** 2), gain


def chain_budget(parts):
    """The six groups of the chain from the netlist shapes and operating point in PARTS (volts, amperes)."""
    p = parts
    referral = 1 + p["rin_units"] / p["rf_units"]

    detector = rss(device_sigma(p["main"]), device_sigma(p["replica"]),
                   device_sigma(p["main_sinks"]) * p["gmid_main_sink"] / p["gmid_main"],
                   device_sigma(p["replica_sinks"]) * p["gmid_replica_sink"] / p["gmid_replica"],
                   p["tap_sigma"])

    pair = rss(device_sigma(p["pair_p"]), device_sigma(p["pair_n"])) * referral

    sinks = rss(*(current_source(p[f"sinks_{side}"], p[f"gmid_sinks_{side}"], p[f"id_sinks_{side}"], p["gm_input"])
                  for side in "pn")) * referral

    loads = rss(*(current_source(p[f"loads_{side}"], p[f"gmid_loads_{side}"], p[f"id_loads_{side}"], p["gm_input"])
                  for side in "pn")) * referral

    slicer = p["slicer_sigma"] / p["closed_loop_gain"]

    # fbnet: a ratio mismatch between the halves turns the gap between the output and input
    # common modes into a differential input, and a string mismatch unbalances Rf's DC current
    ratio_sigma = math.sqrt(2) * rss(p["rin_sigma"], p["rf_sigma"])
    fbnet_ratio = ratio_sigma * (p["output_cm"] - p["input_cm"]) * p["rin_units"] / p["rf_units"]
    fbnet_current = math.sqrt(2) * p["string_sigma"] * p["fbnet_current"] / p["gm_detector"]
    cmfb_sense = rss(*(current_source(p[f"sense_{side}"], p[f"gmid_sense_{side}"], p[f"id_sense_{side}"], p["gm_input"])
                       for side in "pn")) * referral
    divider = math.sqrt(2) * p["divider_sigma"] * p["divider_current"] / p["gm_input"] * referral
    feedback = rss(fbnet_ratio, fbnet_current, cmfb_sense, divider)

    return Budget(dict(zip(GROUPS, (detector, pair, sinks, loads, slicer, feedback))))
