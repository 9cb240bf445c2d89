"""Parameters of the real-number model, and the text file that mondra_model reads."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError

CELLS = 36
UNITS = 31
BINARY = [16, 8, 4, 2, 1]
FULL_SCALE = 1023


@dataclass
class ModelParameters:
    """Currents in mA as the fundamental of i(outp) - i(outn) against lo_tx0, admittances in mS as
    that current over the port voltage, update times in ps after the load toggle."""

    weights: list                      # LSB, cells 0 to 35
    gain_cells: list                   # loaded cells of the three table points
    gain_i: list                       # full-scale I-only phasor at each point
    gain_q: list
    negative_i: complex = 1.0          # a negative word gives minus this times the positive output
    negative_q: complex = 1.0
    summation_equal: complex = 0.0
    summation_opposite: complex = 0.0
    admittance: complex = 40.0         # port with no cell connected
    admittance_lsb: complex = 0.0      # per connected LSB
    update_q: float = 400.0
    update_i: float = 650.0
    comments: list = field(default_factory=list)

    def gain(self, rail, loaded):
        """G_I or G_Q at the given number of loaded cells, quadratic through the table."""
        points = self.gain_i if rail == "i" else self.gain_q
        x = np.asarray(self.gain_cells, dtype=float)
        loaded = np.asarray(loaded, dtype=float)
        total = np.zeros(loaded.shape, dtype=complex)
        for point in range(3):
            basis = np.ones(loaded.shape)
            for other in range(3):
                if other != point:
                    basis = basis * (loaded - x[other]) / (x[point] - x[other])
            total = total + basis * points[point]
        return total


def ideal(update_q=400.0, update_i=650.0):
    full = 2 * np.sqrt(2) / np.pi * 8.0
    return ModelParameters(weights=[32.0] * UNITS + [float(w) for w in BINARY], gain_cells=[0, 18, 36],
                           gain_i=[-full] * 3, gain_q=[1j * full] * 3, update_q=update_q, update_i=update_i)


def _pair(value):
    value = complex(value)
    return f"{value.real:.9g} {value.imag:.9g}"


def write(path, parameters):
    lines = [f"# {line}" for line in parameters.comments]
    lines.append("format mondra_model 1")
    if len(parameters.weights) != CELLS:
        raise ValueError(f"{len(parameters.weights)} weights, not {CELLS}")
    lines += [f"weight {k} {weight:.9g}" for k, weight in enumerate(parameters.weights)]
    for rail, points in (("i", parameters.gain_i), ("q", parameters.gain_q)):
        lines += [f"gain_{rail} {cells:g} {_pair(value)}" for cells, value in zip(parameters.gain_cells, points)]
    lines += [f"negative_i {_pair(parameters.negative_i)}", f"negative_q {_pair(parameters.negative_q)}",
              f"summation_equal {_pair(parameters.summation_equal)}",
              f"summation_opposite {_pair(parameters.summation_opposite)}",
              f"port_admittance {_pair(parameters.admittance)}",
              f"port_admittance_lsb {_pair(parameters.admittance_lsb)}",
              f"update_q {parameters.update_q:.6g}", f"update_i {parameters.update_i:.6g}", "end"]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """The parameters of a file in the model's format; a short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if fields:
            rows.append((number, fields))
    rows.reverse()

    def take(key, count):
        if not rows:
            raise MeasurementError(f"{path} ends before {key}")
        number, fields = rows.pop()
        if fields[0] != key or len(fields) != count + 1:
            raise MeasurementError(f"{path}:{number}: expected {key} with {count} values")
        try:
            return [float(value) for value in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a value of {key} is not a number") from None

    if not rows or rows.pop()[1] != ["format", "mondra_model", "1"]:
        raise MeasurementError(f"{path} is not a mondra_model format 1 file")
    weights = []
    for k in range(CELLS):
        index, weight = take("weight", 2)
        if index != k:
            raise MeasurementError(f"{path}: expected the weight of cell {k}")
        weights.append(weight)
    tables = {}
    for rail in ("i", "q"):
        tables[rail] = [take(f"gain_{rail}", 3) for _ in range(3)]
    cells = [row[0] for row in tables["i"]]
    parameters = ModelParameters(weights=weights, gain_cells=cells,
                                 gain_i=[complex(row[1], row[2]) for row in tables["i"]],
                                 gain_q=[complex(row[1], row[2]) for row in tables["q"]])
    for name in ("negative_i", "negative_q", "summation_equal", "summation_opposite"):
        setattr(parameters, name, complex(*take(name, 2)))
    parameters.admittance = complex(*take("port_admittance", 2))
    parameters.admittance_lsb = complex(*take("port_admittance_lsb", 2))
    parameters.update_q = take("update_q", 1)[0]
    parameters.update_i = take("update_i", 1)[0]
    take("end", 0)
    return parameters
