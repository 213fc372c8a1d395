from .checks import positive_scalar, real_scalar
from .errors import DeadBiasError, InputError


def bias_ratio(i_op, i_ramp, i_edge, i_design):
    """Start-up figure: the ratio to the running current lying farther from 1.

    i_op is the reference current at the running operating point, found with
    a nodeset. i_ramp and i_edge are the same current after a slow supply ramp
    and after an enable edge, so a start that stays at zero current in either
    path gives 0. An operating point below half of i_design has no running
    state to compare with, so the two are then taken over i_design, and a
    reference that is dead in every state reads near 0, not near 1.
    """
    i_op = real_scalar("i_op", i_op)
    i_ramp = real_scalar("i_ramp", i_ramp)
    i_edge = real_scalar("i_edge", i_edge)
    i_design = positive_scalar("i_design", i_design)
    running = i_op if i_op >= 0.5 * i_design else i_design
    ramp_ratio = i_ramp / running
    edge_ratio = i_edge / running
    return ramp_ratio if abs(ramp_ratio - 1.0) >= abs(edge_ratio - 1.0) else edge_ratio


def power_mw(vdd, i_supply, i_ref, i_ref_design):
    """Supply power in mW, refused when the reference current shows a dead bias.

    i_supply is the current drawn from the supply, positive.
    """
    vdd = positive_scalar("vdd", vdd)
    i_supply = real_scalar("i_supply", i_supply)
    i_ref = real_scalar("i_ref", i_ref)
    i_ref_design = positive_scalar("i_ref_design", i_ref_design)
    if i_ref < 0.5 * i_ref_design:
        raise DeadBiasError(
            f"reference current {i_ref:.4g} A is below half its design value {i_ref_design:.4g} A"
        )
    if i_supply <= 0.0:
        raise InputError(
            f"i_supply = {i_supply:.4g} A: the drawn current must be positive "
            "(ngspice reports a sourcing supply as negative)"
        )
    return vdd * i_supply * 1e3


def least(values):
    """The (name, value) pair with the smallest value, for the worst headroom of a table."""
    if not isinstance(values, dict) or not values:
        raise InputError("no values to compare")
    checked = {name: real_scalar(name, value) for name, value in values.items()}
    name = min(checked, key=checked.get)
    return name, checked[name]
