"""Compiled inner loops of the trajectory surrogate: cubic B-spline reads of the device tables and the
per-step Newton solve of the shifted charge equations."""
from __future__ import annotations

import math

import numpy as np
from numba import njit, uint64

PAD = 4

# status codes of a solve
DONE, OUTSIDE, STALLED, NOT_FINITE, SINGULAR = 0, 1, 2, 3, 4


@njit(cache=True, inline="always", fastmath=True)
def _weights(u):
    base = math.floor(u)
    t = u - base
    s = 1.0 - t
    t2 = t * t
    w0 = s * s * s / 6
    w3 = t2 * t / 6
    w1 = 2 / 3 - t2 + w3 * 3
    w2 = 1 - w0 - w1 - w3
    d0 = -s * s / 2
    d3 = t2 / 2
    d1 = 1.5 * t2 - 2 * t
    d2 = -d0 - d1 - d3
    return int(base) - 1, (w0, w1, w2, w3), (d0, d1, d2, d3)


# The reads run with fast math so that the four quantities are summed as one vector. Every coordinate
# is checked against the table's range before a read, so no infinity reaches them, and a NaN in a table
# still comes out as NaN.
@njit(cache=True, fastmath=True)
def read_dc(table, row, size, layer, u1, u2, u3, out, slopes):
    """out[0:4] = the four quantities of one layer at one point, out[4:8] and out[8:12] their slopes along
    the first and last axes when `slopes`. table[row]: [layer, i, j, k, quantity] flattened, `size` points
    a side; coordinates in padded grid steps."""
    i1, w1, s1 = _weights(u1)
    i2, w2, _ = _weights(u2)
    i3, w3, s3 = _weights(u3)
    v0 = v1 = v2 = v3 = 0.0
    f0 = f1 = f2 = f3 = 0.0
    l0 = l1 = l2 = l3 = 0.0
    for a in range(4):
        for b in range(4):
            across = w1[a] * w2[b]
            slope_across = s1[a] * w2[b]
            # unsigned, so that no index is checked for wrapping
            start = uint64((((layer * size + i1 + a) * size + i2 + b) * size + i3) * 4)
            for c in range(4):
                weight = across * w3[c]
                k = start + uint64(4 * c)
                c0 = table[row, k]
                c1 = table[row, k + uint64(1)]
                c2 = table[row, k + uint64(2)]
                c3 = table[row, k + uint64(3)]
                v0 += weight * c0
                v1 += weight * c1
                v2 += weight * c2
                v3 += weight * c3
                if slopes:
                    first = slope_across * w3[c]
                    last = across * s3[c]
                    f0 += first * c0
                    f1 += first * c1
                    f2 += first * c2
                    f3 += first * c3
                    l0 += last * c0
                    l1 += last * c1
                    l2 += last * c2
                    l3 += last * c3
    out[0], out[1], out[2], out[3] = v0, v1, v2, v3
    out[4], out[5], out[6], out[7] = f0, f1, f2, f3
    out[8], out[9], out[10], out[11] = l0, l1, l2, l3


@njit(cache=True, fastmath=True)
def read_ac(table, row, size, u1, u2, u3, value):
    """value = the four capacitances at one point; table[row]: [i, j, k, quantity] flattened."""
    i1, w1, _ = _weights(u1)
    i2, w2, _ = _weights(u2)
    i3, w3, _ = _weights(u3)
    v0 = v1 = v2 = v3 = 0.0
    for a in range(4):
        for b in range(4):
            across = w1[a] * w2[b]
            start = uint64((((i1 + a) * size + i2 + b) * size + i3) * 4)
            for c in range(4):
                weight = across * w3[c]
                k = start + uint64(4 * c)
                v0 += weight * table[row, k]
                v1 += weight * table[row, k + uint64(1)]
                v2 += weight * table[row, k + uint64(2)]
                v3 += weight * table[row, k + uint64(3)]
    value[0], value[1], value[2], value[3] = v0, v1, v2, v3


@njit(cache=True)
def capacitances(table, row, grid, vd, vg, vs, blend, value, other):
    """[Cdd, Cds, Csd, Css] at one bias from the forward-mode table, as nonlinear.capacitances reads it.
    grid: as nonlinear.compiled_arrays writes it. Returns the offending voltage when a read leaves the table,
    else nan."""
    lower, upper, v0, dv, size = grid[0], grid[1], grid[2], grid[3], int(grid[4])
    forward = vs - vd if grid[10] else vd - vs
    width = abs(vd - vs)
    source, drain = (vs, vd) if forward >= 0 else (vd, vs)
    for v in (source, vg, width + v0):
        if v < lower - 1e-6 or v > upper + 1e-6:
            return v
    read_ac(table, row, size, (source - v0) / dv + PAD, (vg - v0) / dv + PAD, (width + v0 - v0) / dv + PAD, value)
    if forward < 0:
        value[0], value[1], value[2], value[3] = value[3], value[2], value[1], value[0]

    # both modes blended within `blend` of vds = 0
    if abs(forward) < blend:
        if drain < lower - 1e-6 or drain > upper + 1e-6:
            return drain
        read_ac(table, row, size, (drain - v0) / dv + PAD, (vg - v0) / dv + PAD, (width + v0 - v0) / dv + PAD, other)
        if forward >= 0:
            other[0], other[1], other[2], other[3] = other[3], other[2], other[1], other[0]
        share = min(max(0.5 + forward / (2 * blend), 0.0), 1.0)
        share = share * share * (3 - 2 * share)
        mine = share if forward >= 0 else 1 - share
        for q in range(4):
            value[q] = mine * value[q] + (1 - mine) * other[q]
    return np.nan


@njit(cache=True)
def _solve_small(matrix, rhs, out):
    """out = matrix^-1 rhs by Gaussian elimination with partial pivoting; False if singular."""
    n = len(rhs)
    a = matrix.copy()
    b = rhs.copy()
    for col in range(n):
        pivot = col
        for row in range(col + 1, n):
            if abs(a[row, col]) > abs(a[pivot, col]):
                pivot = row
        if a[pivot, col] == 0.0 or not math.isfinite(a[pivot, col]):
            return False
        if pivot != col:
            for k in range(n):
                a[col, k], a[pivot, k] = a[pivot, k], a[col, k]
            b[col], b[pivot] = b[pivot], b[col]
        for row in range(col + 1, n):
            factor = a[row, col] / a[col, col]
            for k in range(col, n):
                a[row, k] -= factor * a[col, k]
            b[row] -= factor * b[col]
    for row in range(n - 1, -1, -1):
        total = b[row]
        for k in range(row + 1, n):
            total -= a[row, k] * out[k]
        out[row] = total / a[row, row]
    return True


@njit(cache=True)
def _evaluate(dc, ac, rows, grids, terminals, unknown, volt, time, layer, x, nominal_caps, load_index,
              load_cap, blend, slopes, current, charge, stored, conductance, capacitance, fault, scratch):
    """Currents, charge changes and (with `slopes`) their Jacobians at one time point and node, x the
    shifts of the unknown nets. A read outside a table puts (OUTSIDE, voltage, lower, upper) in fault
    and returns False."""
    n = len(x)
    current[:] = 0.0
    charge[:] = 0.0
    stored[:] = 0.0
    if slopes:
        conductance[:, :] = 0.0
        capacitance[:, :] = 0.0
    stored[load_index] = load_cap * x[load_index]
    if slopes:
        capacitance[load_index, load_index] = load_cap
    read = scratch[0]
    middle, end, spare = scratch[1, :4], scratch[2, :4], scratch[3, :4]
    for j in range(len(terminals)):
        row = rows[j]
        grid = grids[j]
        lower, upper, v0, dv, size = grid[5], grid[6], grid[7], grid[8], int(grid[9])
        d_index, s_index = unknown[j, 0], unknown[j, 1]
        shift_d = x[d_index] if d_index >= 0 else 0.0
        shift_s = x[s_index] if s_index >= 0 else 0.0
        vd = volt[terminals[j, 0], time]
        vg = volt[terminals[j, 1], time]
        vs = volt[terminals[j, 2], time]
        for v in (vd + shift_d, vg, vs + shift_s):
            if v < lower - 1e-6 or v > upper + 1e-6:
                fault[0], fault[1], fault[2], fault[3] = OUTSIDE, v, lower, upper
                return False
        read_dc(dc, row, size, layer, (vd + shift_d - v0) / dv + PAD, (vg - v0) / dv + PAD, (vs + shift_s - v0) / dv + PAD,
                read, slopes)
        value, by_drain, by_source = read[:4], read[4:8], read[8:]

        # charge along the move by Simpson's rule
        ac_grid = grids[j]
        bad = capacitances(ac, row, ac_grid, vd + 0.5 * shift_d, vg, vs + 0.5 * shift_s, blend, middle,
                           spare)
        if math.isnan(bad):
            bad = capacitances(ac, row, ac_grid, vd + shift_d, vg, vs + shift_s, blend, end, spare)
        if not math.isnan(bad):
            fault[0], fault[1], fault[2], fault[3] = OUTSIDE, bad, ac_grid[0], ac_grid[1]
            return False
        for k in range(2):
            net = unknown[j, k]
            if net < 0:
                continue
            c_d = (nominal_caps[j, time, 2 * k] + 4 * middle[2 * k] + end[2 * k]) / 6
            c_s = (nominal_caps[j, time, 2 * k + 1] + 4 * middle[2 * k + 1] + end[2 * k + 1]) / 6
            current[net] += value[k]
            stored[net] += c_d * shift_d + c_s * shift_s
            charge[net] += value[2 + k]
            if slopes:
                if d_index >= 0:
                    conductance[net, d_index] += by_drain[k] / dv
                    capacitance[net, d_index] += end[2 * k] + by_drain[2 + k] / dv
                if s_index >= 0:
                    conductance[net, s_index] += by_source[k] / dv
                    capacitance[net, s_index] += end[2 * k + 1] + by_source[2 + k] / dv
    for i in range(n):
        charge[i] += stored[i]
    return True


@njit(cache=True)
def nominal_state(dc, ac, rows, grids, terminals, unknown, volt, zero, blend, current, caps, fault):
    """current[time, net] = the nominal currents into the unknown nets, from the L0 layer `zero` of the DC
    tables, and caps[device, time] = [Cdd, Cds, Csd, Css] at the nominal voltages."""
    spare, value, read = np.empty(4), np.empty(4), np.empty(12)
    current[:, :] = 0.0
    for j in range(len(terminals)):
        grid = grids[j]
        lower, upper, v0, dv, size = grid[5], grid[6], grid[7], grid[8], int(grid[9])
        for time in range(volt.shape[1]):
            vd, vg, vs = volt[terminals[j, 0], time], volt[terminals[j, 1], time], volt[terminals[j, 2], time]
            for v in (vd, vg, vs):
                if v < lower - 1e-6 or v > upper + 1e-6:
                    fault[0], fault[1], fault[2], fault[3], fault[4] = OUTSIDE, v, lower, upper, time
                    return False
            read_dc(dc, rows[j], size, zero, (vd - v0) / dv + PAD, (vg - v0) / dv + PAD, (vs - v0) / dv + PAD, read, False)
            for k in range(2):
                if unknown[j, k] >= 0:
                    current[time, unknown[j, k]] += read[k]
            bad = capacitances(ac, rows[j], grid, vd, vg, vs, blend, value, spare)
            if not math.isnan(bad):
                fault[0], fault[1], fault[2], fault[3], fault[4] = OUTSIDE, bad, grid[0], grid[1], time
                return False
            caps[j, time] = value
    return True


@njit(cache=True)
def _residual(dc, ac, rows, grids, terminals, unknown, volt, nominal, nominal_caps, load_index, load_cap, step, a0, a1, a2,
              settle, blend, layer, time, x, q, point, slopes, current, charge, stored, conductance, capacitance,
              residual, jacobian, fault, scratch):
    """The step equation's residual at `point` of one time point, and with `slopes` its Jacobian from the
    conductances and the capacitances at the end of the move."""
    n = len(point)
    if not _evaluate(dc, ac, rows, grids, terminals, unknown, volt, time, layer, point, nominal_caps, load_index, load_cap,
                     blend, slopes, current, charge, stored, conductance, capacitance, fault, scratch):
        fault[4] = time
        return False
    if time == 0:
        for i in range(n):
            residual[i] = stored[i] / settle + current[i] - nominal[time, i]
            if slopes:
                for k in range(n):
                    jacobian[i, k] = capacitance[i, k] / settle + conductance[i, k]
        return True
    h = step[time - 1]
    for i in range(n):
        residual[i] = a0[time - 1] * charge[i] + a1[time - 1] * q[time - 1, i] + h * (current[i] - nominal[time, i])
        if time > 1:
            residual[i] += a2[time - 1] * q[time - 2, i]
        if slopes:
            for k in range(n):
                jacobian[i, k] = a0[time - 1] * capacitance[i, k] + h * conductance[i, k]
    return True


@njit(cache=True)
def solve(dc, ac, rows, grids, terminals, unknown, volt, nominal, nominal_caps, load_index, load_cap, step,
          a0, a1, a2, settle, blend, tolerance, iterations, differenced, probe, layer, start, stop, x, q, fault):
    """Fill x[time, net] and q[time, net] of one length node (DC layer `layer`) from time `start` up to but
    not including `stop`, each time point by Newton's method from the last one's solution. Time 0 is the
    settled start, one backward-Euler step of length `settle` from zero stored charge; later points take
    the variable-step BDF2 of the nominal time points (a0, a1, a2, step). From iteration `differenced` on,
    the Jacobian is taken by forward differences of `probe` volts. Returns DONE or a fault code, with
    (code, largest step or voltage, ..., time) in fault."""
    n = x.shape[1]
    current, charge, stored = np.empty(n), np.empty(n), np.empty(n)
    conductance, capacitance, jacobian = np.empty((n, n)), np.empty((n, n)), np.empty((n, n))
    residual, change, moved = np.empty(n), np.empty(n), np.empty(n)
    spare_residual, spare_jacobian = np.empty(n), np.empty((n, n))
    spare_current, spare_charge, spare_stored = np.empty(n), np.empty(n), np.empty(n)
    spare_conductance, spare_capacitance = np.empty((n, n)), np.empty((n, n))
    point = np.empty(n)
    scratch = np.empty((4, 12))
    largest = np.inf
    for time in range(start, stop):
        # start from the line through the last two solutions
        if time == 0:
            point[:] = 0.0
        elif time == 1:
            point[:] = x[0]
        else:
            ratio = step[time - 1] / step[time - 2]
            for i in range(n):
                point[i] = x[time - 1, i] + ratio * (x[time - 1, i] - x[time - 2, i])
        settled = False
        for iteration in range(iterations):
            if not _residual(dc, ac, rows, grids, terminals, unknown, volt, nominal, nominal_caps, load_index, load_cap,
                             step, a0, a1, a2, settle, blend, layer, time, x, q, point, True, current, charge,
                             stored, conductance, capacitance, residual, jacobian, fault, scratch):
                return OUTSIDE
            for i in range(n):
                if not math.isfinite(residual[i]):
                    fault[0], fault[1], fault[4] = NOT_FINITE, iteration + 1, time
                    return NOT_FINITE

            # Near a device's mode change the capacitances move within millivolts, the Jacobian above
            # leaves out their slope and the iteration can cycle, so late iterations difference it.
            if iteration >= differenced:
                for k in range(n):
                    moved[:] = point
                    moved[k] += probe
                    if not _residual(dc, ac, rows, grids, terminals, unknown, volt, nominal, nominal_caps, load_index,
                                     load_cap, step, a0, a1, a2, settle, blend, layer, time, x, q, moved, False,
                                     spare_current, spare_charge, spare_stored, spare_conductance,
                                     spare_capacitance, spare_residual, spare_jacobian, fault, scratch):
                        return OUTSIDE
                    for i in range(n):
                        jacobian[i, k] = (spare_residual[i] - residual[i]) / probe
            if not _solve_small(jacobian, residual, change):
                fault[0], fault[1], fault[4] = SINGULAR, iteration + 1, time
                return SINGULAR
            largest = 0.0
            for i in range(n):
                largest = max(largest, abs(change[i]))
            if not math.isfinite(largest):
                fault[0], fault[1], fault[4] = NOT_FINITE, iteration + 1, time
                return NOT_FINITE
            for i in range(n):
                point[i] -= change[i]
            if largest < tolerance:
                # the charge at the accepted point, carried by its slope over the last small step
                for i in range(n):
                    total = charge[i]
                    for k in range(n):
                        total -= capacitance[i, k] * change[k]
                    q[time, i] = total
                    x[time, i] = point[i]
                settled = True
                break
        if not settled:
            fault[0], fault[1], fault[4] = STALLED, largest, time
            return STALLED
    return DONE


@njit(cache=True)
def read_points(dc, row, grid, layer, vd, vg, vs, out):
    """out[point] = read_dc at each (vd, vg, vs) of one layer, slopes in per volt; False if a point lies
    outside the table."""
    lower, upper, v0, dv, size = grid[5], grid[6], grid[7], grid[8], int(grid[9])
    for p in range(len(vd)):
        for v in (vd[p], vg[p], vs[p]):
            if v < lower - 1e-6 or v > upper + 1e-6:
                return False
        read_dc(dc, row, size, layer[p], (vd[p] - v0) / dv + PAD, (vg[p] - v0) / dv + PAD, (vs[p] - v0) / dv + PAD, out[p], True)
        out[p, 4:] /= dv
    return True


@njit(cache=True)
def capacitance_points(ac, row, grid, vd, vg, vs, blend, out):
    """out[point] = capacitances at each (vd, vg, vs); False if a read leaves the table."""
    spare = np.empty(4)
    for p in range(len(vd)):
        if not math.isnan(capacitances(ac, row, grid, vd[p], vg[p], vs[p], blend, out[p], spare)):
            return False
    return True
