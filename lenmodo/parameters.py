# =============================================================================
# parameters.py -- block figures that the model takes from one corner
# =============================================================================

import json
import math
from dataclasses import asdict, dataclass, fields

STATES       = ("00", "01", "10", "11")     # inputs a and b of one tx_driver
MODAL_CODES  = 32
CLOCK_CODES  = 64
UNITS        = ("E0", "E1", "O0", "O1")     # sub-drivers of one tx_driver
UNIT_EDGES   = ("on0", "on1", "off0", "off1")  # direction, then the driver's other data bit
UNIT_FIELDS  = ("unit_edge_start", "unit_edge_step", "unit_edges")
MODAL_OFFSET = 50e-12                       # s, largest modal delay at code zero
EDGE_SETTLED = 0.05                         # largest distance of a unit edge's ends from 0 and 1


class ParameterError(ValueError):
    """A characterisation input that is missing or can't be used."""


# =============================================================================
# Transmitting die
# =============================================================================

@dataclass(frozen=True)
class TransmitDie:
    corner:             str
    vdd:                float     # V
    vdrv:               float     # V

    # tx_driver with its pad forced, one curve per input state: current from the
    # driver into the pad at each pad voltage
    driver_pad_volts:   tuple     # V, increasing
    driver_current:     dict      # state "ab" -> A at each pad voltage
    driver_edge:        float     # s, 10-90 % of the driver's output current step
    modal_delay:        tuple     # s, odd units' mid-crossing less the even units' at the pads, each code

    termination_shunt:  float     # ohm, pi_termination, each wire to ground
    termination_bridge: float     # ohm, pi_termination, wire to wire
    clock_termination:  float     # ohm
    pad_capacitance:    float     # F, pad_esd at mid-swing

    # Both from the bench's clock source ahead of its buffer, once the clock
    # path's bias has settled
    data_launch:        float     # s, CKQ source mid-crossing to the data driver's mid-step
    clock_launch:       float     # s, CKI source mid-crossing to the clock driver's mid-step

    # Fraction of each sub-driver unit that is on around its edges at code zero,
    # from the instant of the first sample after the launch mid-step. A set
    # recorded before the units were measured holds none, and its units switch
    # on mirrored linear ramps of driver_edge.
    unit_edge_start:    float = None   # s
    unit_edge_step:     float = None   # s
    unit_edges:         dict = None    # unit -> edge -> fraction on


# =============================================================================
# Receiving die
# =============================================================================

@dataclass(frozen=True)
class ReceiveDie:
    corner:              str
    vdd:                 float    # V
    vdrv:                float    # V

    termination_shunt:   float    # ohm
    termination_bridge:  float    # ohm
    clock_termination:   float    # ohm
    pad_capacitance:     float    # F

    reference_long:      float    # V, rx_reference at its 30 mm tap
    reference_short:     float    # V, rx_reference at its 8 mm tap
    slicer_offset:       float    # V, input-referred at trim code zero, positive when the threshold sits above vref
    slicer_sample_delay: float    # s, slicer clock mid-crossing to the instant that decides
    slicer_aperture:     float    # s
    trim_step_positive:  float    # V a code
    trim_step_negative:  float    # V a code

    # Clock pad's crossing of its own average to the in-phase slicer clock's
    # mid-crossing, with rx_clock_delay at code zero in the path, over the
    # channel length of the run that wrote the file.
    receive_path:        float    # s
    clock_delay:         tuple    # s, rx_clock_delay at each code less code zero's
    clock_duty_change:   float    # s, largest change of the high time over the codes


# =============================================================================
# Checks
# =============================================================================

def _number(die, name, value, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{die}: characterisation input {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{die}: characterisation input {name} is not finite: {value!r}")
    if not low <= value <= high:
        raise ParameterError(f"{die}: characterisation input {name} = {value:.6g} lies outside "
                             f"{low:.6g} to {high:.6g}")
    return float(value)


def _series(die, name, values, length=None):
    if not isinstance(values, (list, tuple)):
        raise ParameterError(f"{die}: characterisation input {name} is not a list")
    if length is not None and len(values) != length:
        raise ParameterError(f"{die}: characterisation input {name} holds {len(values)} values, "
                             f"{length} expected")
    return tuple(_number(die, f"{name}[{k}]", value) for k, value in enumerate(values))


def _common(die, raw):
    return {
        "corner": str(raw["corner"]),
        "vdd": _number(die, "vdd", raw["vdd"], 1.0, 2.5),
        "vdrv": _number(die, "vdrv", raw["vdrv"], 0.1, 1.0),
        "termination_shunt": _number(die, "termination_shunt", raw["termination_shunt"], 10, 1000),
        "termination_bridge": _number(die, "termination_bridge", raw["termination_bridge"], 10, 1e5),
        "clock_termination": _number(die, "clock_termination", raw["clock_termination"], 10, 1000),
        "pad_capacitance": _number(die, "pad_capacitance", raw["pad_capacitance"], 1e-15, 2e-12),
    }


def _present(die, raw, cls, optional=()):
    if not isinstance(raw, dict):
        raise ParameterError(f"{die}: characterisation inputs are not a table")
    names = [field.name for field in fields(cls)]
    given = [name for name in optional if raw.get(name) is not None]
    if given and len(given) != len(optional):
        absent = next(name for name in optional if name not in given)
        raise ParameterError(f"{die}: characterisation input {absent} is missing")
    missing = [name for name in names if name not in raw and name not in optional]
    if missing:
        raise ParameterError(f"{die}: characterisation input {missing[0]} is missing")
    unknown = sorted(set(raw) - set(names))
    if unknown:
        raise ParameterError(f"{die}: characterisation input {unknown[0]} is not known")


def transmit_die(raw):
    """TransmitDie from a table of figures, every field checked."""
    die = f"transmitting die {raw.get('corner', '?') if isinstance(raw, dict) else '?'}"
    _present(die, raw, TransmitDie, UNIT_FIELDS)

    volts = _series(die, "driver_pad_volts", raw["driver_pad_volts"])
    if len(volts) < 3 or any(b <= a for a, b in zip(volts, volts[1:])):
        raise ParameterError(f"{die}: characterisation input driver_pad_volts must hold three or "
                             "more increasing voltages")
    currents = raw["driver_current"]
    if not isinstance(currents, dict) or sorted(currents) != sorted(STATES):
        raise ParameterError(f"{die}: characterisation input driver_current needs the states "
                             f"{', '.join(STATES)}")
    currents = {state: _series(die, f"driver_current[{state}]", currents[state], len(volts))
                for state in STATES}

    modal = _series(die, "modal_delay", raw["modal_delay"], MODAL_CODES)
    if abs(modal[0]) > MODAL_OFFSET:
        raise ParameterError(f"{die}: characterisation input modal_delay reads {modal[0] * 1e12:.1f} ps "
                             "at code zero")
    units = {}
    if raw.get("unit_edges") is not None:
        units = {"unit_edge_start": _number(die, "unit_edge_start", raw["unit_edge_start"], -1e-9, 0),
                 "unit_edge_step": _number(die, "unit_edge_step", raw["unit_edge_step"], 0.01e-12, 5e-12),
                 "unit_edges": _unit_edges(die, raw["unit_edges"])}

    return TransmitDie(
        **_common(die, raw),
        driver_pad_volts=volts,
        driver_current=currents,
        driver_edge=_number(die, "driver_edge", raw["driver_edge"], 1e-12, 300e-12),
        modal_delay=modal,
        data_launch=_number(die, "data_launch", raw["data_launch"], 0, 5e-9),
        clock_launch=_number(die, "clock_launch", raw["clock_launch"], 0, 5e-9),
        **units,
    )


def _unit_edges(die, raw):
    """Every unit's four edges, one length, each settled at 0 and 1 at its ends."""
    if not isinstance(raw, dict) or sorted(raw) != sorted(UNITS):
        raise ParameterError(f"{die}: characterisation input unit_edges needs the units {', '.join(UNITS)}")
    edges, length = {}, None
    for unit in UNITS:
        if not isinstance(raw[unit], dict) or sorted(raw[unit]) != sorted(UNIT_EDGES):
            raise ParameterError(f"{die}: characterisation input unit_edges[{unit}] needs the edges "
                                 f"{', '.join(UNIT_EDGES)}")
        edges[unit] = {}
        for edge in UNIT_EDGES:
            name = f"unit_edges[{unit}][{edge}]"
            values = _series(die, name, raw[unit][edge], length)
            length = len(values)
            if length < 3:
                raise ParameterError(f"{die}: characterisation input {name} holds {length} values")
            first, last = (0.0, 1.0) if edge.startswith("on") else (1.0, 0.0)
            if abs(values[0] - first) > EDGE_SETTLED or abs(values[-1] - last) > EDGE_SETTLED:
                raise ParameterError(f"{die}: characterisation input {name} runs from {values[0]:.3f} "
                                     f"to {values[-1]:.3f}, not from {first:.0f} to {last:.0f}")
            edges[unit][edge] = values
    return edges


def receive_die(raw):
    """ReceiveDie from a table of figures, every field checked."""
    die = f"receiving die {raw.get('corner', '?') if isinstance(raw, dict) else '?'}"
    _present(die, raw, ReceiveDie)

    delays = _series(die, "clock_delay", raw["clock_delay"], CLOCK_CODES)
    if abs(delays[0]) > 1e-15:
        raise ParameterError(f"{die}: characterisation input clock_delay must read zero at code zero")

    return ReceiveDie(
        **_common(die, raw),
        reference_long=_number(die, "reference_long", raw["reference_long"], 0, 1),
        reference_short=_number(die, "reference_short", raw["reference_short"], 0, 1),
        slicer_offset=_number(die, "slicer_offset", raw["slicer_offset"], -0.1, 0.1),
        slicer_sample_delay=_number(die, "slicer_sample_delay", raw["slicer_sample_delay"], -500e-12, 1e-9),
        slicer_aperture=_number(die, "slicer_aperture", raw["slicer_aperture"], 0, 200e-12),
        trim_step_positive=_number(die, "trim_step_positive", raw["trim_step_positive"], 0.1e-3, 5e-3),
        trim_step_negative=_number(die, "trim_step_negative", raw["trim_step_negative"], 0.1e-3, 5e-3),
        receive_path=_number(die, "receive_path", raw["receive_path"], 0, 5e-9),
        clock_delay=delays,
        clock_duty_change=_number(die, "clock_duty_change", raw["clock_duty_change"], 0, 100e-12),
    )


# =============================================================================
# Files
# =============================================================================

def write(path, transmit, receive):
    """Both dies' figures as JSON, for the run folder and later benches."""
    table = {"transmit": asdict(transmit), "receive": asdict(receive)}
    with open(path, "w") as handle:
        json.dump(table, handle, indent=1)


def read(path):
    """(TransmitDie, ReceiveDie) from a file that write() made."""
    try:
        with open(path) as handle:
            table = json.load(handle)
    except (OSError, json.JSONDecodeError) as failure:
        raise ParameterError(f"characterisation file {path} can't be read: {failure}") from failure
    for side in ("transmit", "receive"):
        if side not in table:
            raise ParameterError(f"characterisation file {path} has no {side} die")
    return transmit_die(table["transmit"]), receive_die(table["receive"])
