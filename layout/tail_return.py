import math
import os
import re

import numpy

ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
UNIT_SHARE = 32.0


# SHEET RESISTANCE
def sheet_resistance(name, path=None):
    """Typical ohm/sq of a conductor, read from the kit's ITF file."""
    path = path or os.path.join(os.environ["PDK_ROOT"], ITF)
    with open(path) as itf:
        text = itf.read()
    entries = re.findall(r"CONDUCTOR\s+" + re.escape(name) + r"\s*\{([^}]*)\}", text)
    if len(entries) != 1:
        raise ValueError(f"{path} has {len(entries)} CONDUCTOR entries for {name}, not one")
    value = re.search(r"\bRPSQ\s*=\s*(\S+)", entries[0])
    if value is None:
        raise ValueError(f"{name} in {path} has no RPSQ")
    try:
        resistance = float(value.group(1))
    except ValueError:
        raise ValueError(f"unreadable RPSQ for {name} in {path}: {value.group(1)!r}") from None
    if not 0.0 < resistance < math.inf:
        raise ValueError(f"RPSQ for {name} in {path} is {resistance}")
    return resistance


# SHEET SOLVER
def solve_sheet(sheets, plane, feed, sinks, step=0.5):
    """Potential at each sink of stacked resistive sheets (ohm/sq and their voids) held at zero over the feed."""
    nx = int(round((plane[2] - plane[0]) / step)) + 1
    ny = int(round((plane[3] - plane[1]) / step)) + 1
    xs = plane[0] + step * numpy.arange(nx)
    ys = plane[1] + step * numpy.arange(ny)
    fixed = ((xs[None, :] >= feed[0]) & (xs[None, :] <= feed[2])
             & (ys[:, None] >= feed[1]) & (ys[:, None] <= feed[3]))
    if not fixed.any():
        raise ValueError(f"the feed {feed} covers no point of the plane")
    across_metal = numpy.zeros((ny, nx - 1))
    along_metal = numpy.zeros((ny - 1, nx))
    for resistance, boxes in sheets:
        metal = numpy.ones((ny, nx), dtype=bool)
        for x1, y1, x2, y2 in boxes:
            metal &= ~((xs[None, :] > x1) & (xs[None, :] < x2) & (ys[:, None] > y1) & (ys[:, None] < y2))
        across_metal += (metal[:, 1:] & metal[:, :-1]) / resistance
        along_metal += (metal[1:, :] & metal[:-1, :]) / resistance
    conductance = numpy.zeros((ny, nx))
    conductance[:, 1:] += across_metal
    conductance[:, :-1] += across_metal
    conductance[1:, :] += along_metal
    conductance[:-1, :] += along_metal

    # SINKS
    # A sink off the plane would wrap round to the far edge under numpy's negative indices.
    current = numpy.zeros((ny, nx))
    nodes = []
    for x, y, amps in sinks:
        node = (int(round((y - plane[1]) / step)), int(round((x - plane[0]) / step)))
        if not (0 <= node[0] < ny and 0 <= node[1] < nx):
            raise ValueError(f"sink at ({x}, {y}) is off the plane {plane}")
        if conductance[node] == 0.0:
            raise ValueError(f"sink at ({x}, {y}) is in a void of every sheet")
        current[node] += amps
        nodes.append(node)

    def laplacian(v):
        out = numpy.zeros_like(v)
        across = (v[:, 1:] - v[:, :-1]) * across_metal
        out[:, 1:] += across
        out[:, :-1] -= across
        along = (v[1:, :] - v[:-1, :]) * along_metal
        out[1:, :] += along
        out[:-1, :] -= along
        out[fixed] = 0.0
        return out

    # CONJUGATE GRADIENT
    volts = numpy.zeros((ny, nx))
    residual = current.copy()
    residual[fixed] = 0.0
    direction = residual.copy()
    norm = numpy.sum(residual * residual)
    if norm == 0.0:
        # Sinks only on the feed leave nothing to solve, and the first step would be 0/0.
        return [volts[node] for node in nodes]
    for _ in range(20 * (nx + ny)):
        applied = laplacian(direction)
        alpha = norm / numpy.sum(direction * applied)
        volts += alpha * direction
        residual -= alpha * applied
        new_norm = numpy.sum(residual * residual)
        if new_norm < 1e-30 * max(1.0, numpy.sum(current * current)):
            break
        direction = residual + new_norm / norm * direction
        norm = new_norm
    else:
        raise RuntimeError("tail_rtn sheet did not converge")
    return [volts[node] for node in nodes]


# TAIL SHARES
def drawn_shares(units, binary):
    """Units of 32 LSB, then the binary cells by weight."""
    shares = {index: UNIT_SHARE for index in range(units)}
    shares.update({units + index: float(weight) for index, weight in enumerate(binary)})
    return shares


def extracted_shares(path, cells):
    """W/L of the tails that the extraction found on each cell's drain."""
    shares = {}
    size = re.compile(r"\b([wl])=([0-9.eE+-]+)(u?)(?=\s|$)")
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 6 or fields[0][:1].upper() not in "XM" or fields[2] != "vtail":
                continue
            ends = {fields[1], fields[3]} - {"tail_rtn"}
            drain = re.fullmatch(r"drain(\d+)", ends.pop()) if len(ends) == 1 and fields[1] != fields[3] else None
            if drain is None:
                raise ValueError(f"a tail on vtail outside any cell: {line.strip()}")
            values = {key: float(number) * (1e-6 if unit else 1.0) for key, number, unit in size.findall(line)}
            if sorted(values) != ["l", "w"] or min(values.values()) <= 0.0:
                raise ValueError(f"a tail without a readable w and l: {line.strip()}")
            index = int(drain.group(1))
            shares[index] = shares.get(index, 0.0) + values["w"] / values["l"]
    if sorted(shares) != list(range(cells)):
        raise ValueError(f"{path} has tails for cells {sorted(shares)}, not 0 to {cells - 1}")
    return shares


# WORST DROP
def worst_drop(potentials):
    """Highest minus lowest tail_rtn potential of the units, given by unit."""
    values = list(potentials.values())
    if len(values) < 2:
        raise ValueError(f"a drop between units needs two units or more, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"a unit potential is not a number: {values}")
    return max(values) - min(values)
