"""Loop filter on vctrl"""

import math


def advance(params, vctrl, vzero, current, duration, capacitance=None):
    """Exact state of vctrl and of C1's node after a constant current for duration seconds.

    vctrl carries c_vctrl (C2 and every input on the node), or the given
    capacitance, and reaches C1 through R. The total charge grows with the
    current, and the difference of the two voltages settles with R times
    the series capacitance.
    """
    c, c1, r = params.c_vctrl if capacitance is None else capacitance, params.c1, params.r_filter
    charge = c * vctrl + c1 * vzero + current * duration
    series = c * c1 / (c + c1)
    final = current * r * series / c
    difference = final + (vctrl - vzero - final) * math.exp(-duration / (r * series))
    return (charge + c1 * difference) / (c + c1), (charge - c * difference) / (c + c1)


def trajectory(params, vctrl, vzero, current):
    """Coefficients of vctrl(t) = a + b t + e exp(-t / tau) under a constant current."""
    c, c1, r = params.c_vctrl, params.c1, params.r_filter
    total = c + c1
    series = c * c1 / total
    tau = r * series
    final = current * r * series / c
    offset = vctrl - vzero - final
    a = (c * vctrl + c1 * vzero + c1 * final) / total
    return a, current / total, c1 * offset / total, tau


def preset_advance(params, vctrl, vzero, duration):
    """State after duration seconds with vctrl driven from vmid through the preset's source resistance."""
    c, c1, r, rp = params.c_vctrl, params.c1, params.r_filter, params.preset_r
    # Both nodes head for vmid; solve the two-node RC exactly through its eigenvalues
    a11, a12 = -(1 / rp + 1 / r) / c, 1 / (r * c)
    a21, a22 = 1 / (r * c1), -1 / (r * c1)
    trace, determinant = a11 + a22, a11 * a22 - a12 * a21
    root = math.sqrt(max(trace * trace / 4 - determinant, 0.0))
    slow, fast = trace / 2 + root, trace / 2 - root
    x1, x2 = vctrl - params.vmid, vzero - params.vmid
    # Split the state onto the eigenvectors (a12, lambda - a11)
    u1, w1 = a12, slow - a11
    u2, w2 = a12, fast - a11
    det = u1 * w2 - u2 * w1
    k1 = (x1 * w2 - u2 * x2) / det
    k2 = (u1 * x2 - x1 * w1) / det
    e1, e2 = math.exp(slow * duration), math.exp(fast * duration)
    return params.vmid + k1 * u1 * e1 + k2 * u2 * e2, params.vmid + k1 * w1 * e1 + k2 * w2 * e2
