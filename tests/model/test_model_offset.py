import math

import pytest

from model import offset


def test_kit_factor_of_a_small_nfet():
    assert offset.kit_size_factor("nfet", 1.0, 0.35) == pytest.approx(1.65, abs=0.01)
    assert offset.kit_size_factor("nfet", 100.0, 20.0) == pytest.approx(0.96, abs=0.01)


def test_pair_sigma_of_a_large_pfet():
    shape = ("pfet", 200.0, 20.0, 1)
    pair = math.sqrt(2) * offset.device_sigma(shape)
    assert pair == pytest.approx(8.3e-3 / math.sqrt(4000) * offset.kit_size_factor("pfet", 200.0, 20.0))


def test_units_count_like_area():
    assert offset.device_sigma(("nfet", 7.0, 1.25, 4)) == pytest.approx(offset.device_sigma(("nfet", 7.0, 1.25, 1)) / 2)


def test_unknown_device_or_empty_area_fails():
    with pytest.raises(offset.BudgetError):
        offset.device_sigma(("bjt", 1.0, 1.0, 1))
    with pytest.raises(offset.BudgetError):
        offset.device_sigma(("nfet", 1.0, 1.0, 0))
    with pytest.raises(offset.BudgetError):
        offset.resistor_sigma("sky130_fd_pr__cap_mim_m3_1", 1.0, 1.0, 1)


def test_resistor_strings():
    assert offset.resistor_sigma("sky130_fd_pr__res_high_po", 0.35, 89.4, 1) == pytest.approx(2.06e-2 / math.sqrt(31.29))
    xhigh = offset.resistor_sigma("sky130_fd_pr__res_xhigh_po_0p35", 0.35, 340, 8)
    assert xhigh == pytest.approx(4.64e-2 / math.sqrt(0.35 * 340 * 8))


def test_current_source_referral():
    shape = ("nfet", 2.5, 18.0, 9)
    sigma = offset.current_source(shape, 8.0, 9e-6, 130e-6)
    assert sigma == pytest.approx(offset.device_sigma(shape) * 8.0 * 9e-6 / 130e-6)


def test_budget_shares_in_both_orders():
    for groups in ({"a": 3e-4, "b": 4e-4}, {"b": 4e-4, "a": 3e-4}):
        budget = offset.Budget(groups)
        assert budget.sigma == pytest.approx(5e-4)
        shares = budget.shares()
        assert shares["b"] == pytest.approx(64.0) and shares["a"] == pytest.approx(36.0)


def test_empty_budget_fails():
    with pytest.raises(offset.BudgetError):
        offset.Budget({"a": 0.0}).shares()


def test_slicer_latch_pairs_are_divided_by_the_gain():
    pair, cross = ("nfet", 2.0, 0.5, 3), ("nfet", 2.0, 0.5, 1)
    sigma, gain = offset.slicer_sigma(pair, cross, ("pfet", 1.0, 0.5, 1), 0.6, 0.9)
    assert gain == pytest.approx(4.0)
    alone = math.sqrt(2) * offset.device_sigma(pair)
    assert alone < sigma < alone + math.sqrt(2) * offset.device_sigma(cross) / 4 + 1e-3
    with pytest.raises(offset.BudgetError):
        offset.slicer_sigma(pair, cross, ("pfet", 1.0, 0.5, 1), 0.9, 0.6)


def parts():
    shapes = {"main": ("nfet", 7.0, 1.25, 6), "replica": ("nfet", 7.0, 1.25, 7), "main_sinks": ("nfet", 4.0, 8.0, 5),
              "replica_sinks": ("nfet", 4.0, 8.0, 5), "pair_p": ("pfet", 34.0, 0.5, 20), "pair_n": ("pfet", 34.0, 0.5, 20)}
    values = {**shapes, "rin_units": 2, "rf_units": 63, "gm_input": 130e-6, "gmid_main": 20.0, "gmid_replica": 20.0,
              "gmid_main_sink": 10.0, "gmid_replica_sink": 10.0, "slicer_sigma": 3.6e-3, "closed_loop_gain": 29.7,
              "rin_sigma": 2.6e-3, "rf_sigma": 0.5e-3, "string_sigma": 0.5e-3, "output_cm": 0.8, "input_cm": 0.3,
              "fbnet_current": 90e-9, "gm_detector": 110e-6, "divider_sigma": 1.5e-3, "divider_current": 5e-9,
              "tap_sigma": 0.02e-3}
    for side in "pn":
        values.update({f"sinks_{side}": ("nfet", 2.5, 18.0, 9), f"loads_{side}": ("pfet", 5.0, 16.0, 5),
                       f"sense_{side}": ("nfet", 20.0, 2.0, 1), f"gmid_sinks_{side}": 7.7, f"id_sinks_{side}": 9e-6,
                       f"gmid_loads_{side}": 8.6, f"id_loads_{side}": 2.5e-6, f"gmid_sense_{side}": 24.0,
                       f"id_sense_{side}": 0.5e-6})
    return values


def test_chain_budget_groups():
    budget = offset.chain_budget(parts())
    groups = budget.groups
    assert groups["slicer"] == pytest.approx(3.6e-3 / 29.7)
    assert groups["OTA input pair"] == pytest.approx(math.sqrt(2) * offset.device_sigma(("pfet", 34.0, 0.5, 20)) * (1 + 2 / 63))
    assert 0.6e-3 < groups["detector pair and step devices"] < 0.8e-3
    assert budget.sigma == pytest.approx(math.sqrt(sum(value ** 2 for value in groups.values())))
    assert sum(budget.shares().values()) == pytest.approx(100.0)


def test_chain_budget_counts_the_body_tap():
    values = parts()
    values["tap_sigma"] = 0.0
    without = offset.chain_budget(values).groups["detector pair and step devices"]
    values["tap_sigma"] = 0.3e-3
    assert offset.chain_budget(values).groups["detector pair and step devices"] == pytest.approx(math.hypot(without, 0.3e-3))


def test_chain_budget_without_a_part_fails():
    values = parts()
    del values["gm_input"]
    with pytest.raises(KeyError):
        offset.chain_budget(values)
