"""Block parameters at one corner, as the model bench measures them and saves them for the plots."""

from dataclasses import dataclass, field, fields

import numpy as np

CELSIUS = 273.15
WAVEFORMS = ("g_switch_cg", "g_switch_cs", "c_switch_cg", "c_switch_cs")


@dataclass
class Blocks:
    """What the block runs give at one corner, in SI units.

    y is the port admittance matrix of umara_gm over (RFIN, XCG, XCS) at f_LO + f_IF:
    y[i][j] is the current into port i per volt at port j, the other ports held.
    g_switch_* and c_switch_* are one quad switch's conductance and capacitance over one LO period,
    at offset_*, the DC voltage from its IF node to its RF node.
    r_on_* is one switch's on-resistance with its gate at VDD and no offset; r_static_* is the same
    at offset_static_*, where the node's DC flows through the one switch that GIP holds on (the
    noise run), and r_running_* at offset_*, with the LO running.
    """
    f_lo: float
    f_if: float
    temp_c: float
    y: np.ndarray
    c_wire: dict
    r_on_cg: float
    r_on_cs: float
    g_switch_cg: np.ndarray
    g_switch_cs: np.ndarray
    c_switch_cg: np.ndarray
    c_switch_cs: np.ndarray
    offset_cg: float
    offset_cs: float
    offset_static_cg: float
    offset_static_cs: float
    r_static_cg: float
    r_static_cs: float
    r_running_cg: float
    r_running_cs: float
    r_l: float
    c_l: float
    noise: dict
    cs_poly: list
    cg_poly: list
    y_code: list = field(default_factory=list)

    @property
    def f_rf(self):
        return self.f_lo + self.f_if

    @property
    def kelvin(self):
        return self.temp_c + CELSIUS

    def to_json(self):
        """Plain numbers; complex values as [real, imaginary]."""
        data = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "y":
                value = pairs(value)
            elif item.name == "y_code":
                value = [pairs(matrix) for matrix in value]
            elif item.name in WAVEFORMS:
                value = [float(x) for x in value]
            data[item.name] = value
        return data

    @classmethod
    def from_json(cls, data):
        values = dict(data)
        values["y"] = complex_matrix(values["y"])
        values["y_code"] = [complex_matrix(matrix) for matrix in values.get("y_code", [])]
        for name in WAVEFORMS:
            values[name] = np.asarray(values[name], dtype=float)
        known = {item.name for item in fields(cls)}
        return cls(**{name: value for name, value in values.items() if name in known})


def pairs(matrix):
    return [[[value.real, value.imag] for value in row] for row in np.asarray(matrix, dtype=complex)]


def complex_matrix(rows):
    return np.array([[complex(*value) for value in row] for row in rows], dtype=complex)
