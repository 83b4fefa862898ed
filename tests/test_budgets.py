import math

import pytest

from sulqa.analysis import budgets

LIMITS = budgets.LIMITS


def corner(loss=0.43, base=0.35, unit=0.008):
    return {"loss": loss, "base": base, "unit": unit}


def verdicts(checks):
    return {check.name: check.ok for check in checks}


# loss window

def test_window_passes_inside():
    _, checks = budgets.loss_window({"a": corner(), "b": corner(base=0.36)})
    assert all(check.ok for check in checks)


def test_window_msb_just_past():
    # 16 u - D = 2 u exactly passes; D a little larger fails
    unit = 0.008
    d_edge = 14 * unit
    _, checks = budgets.loss_window({"a": corner(loss=0.35 + d_edge, base=0.35, unit=unit)})
    assert verdicts(checks)["window_msb"]
    _, checks = budgets.loss_window({"a": corner(loss=0.35 + d_edge + 1e-6, base=0.35, unit=unit)})
    assert not verdicts(checks)["window_msb"]


def test_window_q20_just_past():
    unit = 0.008
    d_edge = 1 / 22 + unit
    _, checks = budgets.loss_window({"a": corner(loss=0.35 + d_edge + 1e-9, base=0.35, unit=unit)})
    assert verdicts(checks)["window_q20"]
    _, checks = budgets.loss_window({"a": corner(loss=0.35 + d_edge - 1e-6, base=0.35, unit=unit)})
    assert not verdicts(checks)["window_q20"]


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_window_takes_the_worst_corner_in_either_order(order):
    rows = {"wide": corner(base=0.30), "narrow": corner(base=0.38)}
    window, checks = budgets.loss_window({name: rows[name] for name in order})
    by_name = {check.name: check for check in checks}
    assert by_name["window_msb"].where == "wide"
    assert by_name["window_q20"].where == "narrow"
    assert by_name["window_q20"].value == pytest.approx(0.43 - 0.38)


@pytest.mark.parametrize("order", [(0.007, 0.009), (0.009, 0.007)])
def test_window_uses_least_and_greatest_unit(order):
    rows = {"a": corner(unit=order[0]), "b": corner(unit=order[1])}
    _, checks = budgets.loss_window(rows)
    msb = next(check for check in checks if check.name == "window_msb")
    assert msb.value == pytest.approx(16 * 0.007 - 0.08)
    assert msb.limit == pytest.approx(2 * 0.009)


def test_window_refuses_nan():
    with pytest.raises(budgets.BudgetError):
        budgets.loss_window({"a": corner(loss=math.nan)})


def test_window_refuses_no_corners():
    with pytest.raises(budgets.BudgetError):
        budgets.loss_window({})


# compression at one unit

def test_compression_just_past():
    assert budgets.compression({"a": corner(loss=0.4, unit=0.008)})[0].ok
    assert not budgets.compression({"a": corner(loss=0.4, unit=0.00801)})[0].ok


def test_compression_refuses_zero_loss():
    with pytest.raises(budgets.BudgetError):
        budgets.compression({"a": corner(loss=0.0)})


# capacitance, reach and steps

def node(c0=1.0e-12, step=0.0054e-12, gm=None, code0=None):
    """A corner whose code-0 f0 is code0 (Hz) with equal nodes."""
    if gm is None:
        gm = 2 * math.pi * code0 * c0
    return {"gm_w": gm, "c_bp": c0, "c_lp": c0, "c_fon": step + 1e-15, "c_foff": 1e-15}


def test_f0_of_equal_nodes():
    row = node(code0=12e6)
    assert budgets.code_f0(row, 0) == pytest.approx(12e6)
    assert budgets.code_f0(row, 1) == pytest.approx(12e6 / 1.0054)


def test_reach_just_past_each_end():
    # code 0 at 3 % above the target and code 127 well below
    edge = budgets.F_TARGET * (1 + LIMITS["end_margin"])
    checks = budgets.reach({"a": node(code0=edge * (1 + 1e-9))})
    assert verdicts(checks)["f0_code0"] and verdicts(checks)["f0_code127"]
    checks = budgets.reach({"a": node(code0=edge * (1 - 1e-6))})
    assert not verdicts(checks)["f0_code0"]

    # a bank too small to reach below the target at the top code
    row = node(code0=edge * 1.2, step=0.001e-12)
    assert not verdicts(budgets.reach({"a": row}))["f0_code127"]


def test_f_step_just_past():
    assert budgets.f_step({"a": node(code0=12e6, step=0.00549e-12)})[0].ok
    assert not budgets.f_step({"a": node(code0=12e6, step=0.00551e-12)})[0].ok


def test_f_step_is_greatest_at_code_zero():
    steps = budgets.f_steps(node(code0=12e6))
    assert steps[0] == max(steps)
    assert len(steps) == budgets.F_CODES - 1


def test_q_code_move_just_past():
    row = {"c_qon": 1.19e-15, "c_qoff": 0.0, "c_bp": 1e-12, "trim_units": 1.0}
    assert budgets.q_code_move({"a": row})[0].ok
    row["c_qon"] = 1.21e-15
    assert not budgets.q_code_move({"a": row})[0].ok


def test_trim_move_just_past():
    # two units' worth of capacitance may move f0 by two codes' worth
    row = {"c_qon": 0.61e-15, "c_qoff": 0.0, "c_bp": 1e-12, "trim_units": 4.0}
    checks = {check.name: check for check in budgets.q_code_move({"a": row})}
    assert checks["q_code_move"].ok
    assert not checks["trim_move"].ok
    row["trim_units"] = 2.0
    row["c_qon"] = 1.19e-15
    checks = {check.name: check for check in budgets.q_code_move({"a": row})}
    assert checks["trim_move"].ok


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_transition_names_the_slowest_device(order):
    row = node(code0=12e6)
    devices = {"slow": 125e6, "fast": 500e6}
    row["ft"] = {name: devices[name] for name in order}
    check = budgets.transition({"a": row})[0]
    assert check.name == "ft_slow"
    assert check.value == pytest.approx(125e6 / 12e6)


def test_transition_just_past():
    row = node(code0=12e6)
    row["ft"] = {"pair": 120e6 * (1 + 1e-9)}
    assert budgets.transition({"a": row})[0].ok
    row["ft"] = {"pair": 120e6 * (1 - 1e-6)}
    assert not budgets.transition({"a": row})[0].ok


# Q codes and supply

def test_q20_code_picks_the_nearest_stable_code():
    row = corner(loss=0.43, base=0.35, unit=0.008)
    code = budgets.q20_code(row)
    q = 1 / budgets.inverse_q(row, code)
    assert abs(q - 20) <= abs(1 / budgets.inverse_q(row, code + 1) - 20)
    assert abs(q - 20) <= abs(1 / budgets.inverse_q(row, code - 1) - 20)


def test_q20_code_never_oscillating():
    # every code oscillates: D below zero at code 0
    with pytest.raises(budgets.BudgetError):
        budgets.q20_code(corner(loss=0.30, base=0.35))


def test_supply_counts_magnitudes_and_iref_once():
    row = {"vdd_ua": {"a": 50.0, "b": -9.0}, "iref_ua": -1.0}
    check = budgets.supply({"x": row})[0]
    assert check.value == pytest.approx(60.0) and check.ok
    row["iref_ua"] = 1.01
    assert not budgets.supply({"x": row})[0].ok


# headroom, trim and area

@pytest.mark.parametrize("order", [(0.04, 0.2), (0.2, 0.04)])
def test_headroom_picks_the_least_margin(order):
    rows = [{"part": "p", "device": f"d{index}", "margin": margin, "ratio": 1.0}
            for index, margin in enumerate(order)]
    check = budgets.headroom(rows)[0]
    assert check.value == 0.04 and not check.ok


def test_headroom_just_past():
    row = {"part": "p", "device": "d", "margin": 0.05, "ratio": 1.0}
    assert budgets.headroom([row])[0].ok
    row["margin"] = 0.0499
    assert not budgets.headroom([row])[0].ok


def test_headroom_refuses_no_rows():
    with pytest.raises(budgets.BudgetError):
        budgets.headroom([])


def test_trim_just_past():
    # two units within a tenth, from either side
    assert budgets.trim_range({"a": {"trim": 0.01759, "unit": 0.008}})[0].ok
    assert not budgets.trim_range({"a": {"trim": 0.01761, "unit": 0.008}})[0].ok
    assert budgets.trim_range({"a": {"trim": 0.01441, "unit": 0.008}})[0].ok
    assert not budgets.trim_range({"a": {"trim": 0.01439, "unit": 0.008}})[0].ok


def test_area_just_past():
    assert budgets.area({"a": 30000.0, "b": 20000.0})[0].ok
    assert not budgets.area({"a": 30000.0, "b": 20000.1})[0].ok


def test_area_refuses_nan():
    with pytest.raises(budgets.BudgetError):
        budgets.area({"a": math.nan})


# landing

def test_landing_just_past():
    terms = {"half step": 0.00275, "count": 0.0002, "residue": 0.0002, "spread": 0.00105}
    assert budgets.landing({"a": terms})[0].ok
    terms["spread"] = 0.001051
    assert not budgets.landing({"a": terms})[0].ok


def test_landing_refuses_a_negative_term():
    with pytest.raises(budgets.BudgetError):
        budgets.landing({"a": {"half step": 0.003, "spread": -0.001}})


def test_backoff_residue_about_the_mean():
    mean, residue = budgets.backoff_residue({"a": 0.0010, "b": 0.0014})
    assert mean == pytest.approx(0.0012)
    assert residue == pytest.approx({"a": 0.0002, "b": 0.0002})


def test_check_with_nan_fails():
    assert not budgets.Check("x", "a", math.nan, 1.0, "max").ok


@pytest.mark.parametrize("order", [(0.004, 0.005), (0.005, 0.004)])
def test_tightest_picks_the_least_margin_in_either_order(order):
    checks = [budgets.Check("f_step", f"c{index}", value, 0.0055, "max") for index, value in enumerate(order)]
    assert budgets.tightest(checks).value == 0.005


def test_tightest_across_senses():
    low = budgets.Check("a", "x", 1.05, 1.0, "min")
    high = budgets.Check("b", "y", 0.9, 1.0, "max")
    assert budgets.tightest([high, low]) is low
    assert budgets.tightest([low, high]) is low


def test_tightest_takes_a_nan_as_worst():
    good = budgets.Check("a", "x", 0.5, 1.0, "max")
    broken = budgets.Check("a", "y", math.nan, 1.0, "max")
    assert budgets.tightest([good, broken]) is broken
