# =============================================================================
# front.py -- analog front of the bus for the logic testbench
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from lenmodo import parameters
from lenmodo.model import PAIR_STATES, QUADRATURE, TIME_STEP, TRIM_CODES, UI, Link, fold

WIRES, PAIRS, SLICERS = 8, 4, 16
WORD_BITS = 8

LATENCY  = 32          # bits, first sample index after a reset is -LATENCY
KINDS    = 2           # in-phase and quadrature clock
HISTORY  = 4096        # bits a wire held before old bits are dropped
PULSES   = ("fitted", "switched")

WORD_WEIGHTS = 1 << np.arange(WORD_BITS)


@dataclass
class Controls:
    trim:       tuple   # 16 signed ints -63..63, slicer 2w samples even bits of wire w, 2w+1 odd bits
    modal:      tuple   # 4 ints 0..31, modal code of each pair (wires 2p, 2p+1)
    in_phase:   int     # 0..63, in-phase rx_clock_delay code
    quadrature: int     # 0..63, quadrature rx_clock_delay code
    select:     tuple   # 8 bools, True where the wire's slicers take the quadrature clock
    short:      bool    # reference at its short-channel tap


# =============================================================================
# Checks
# =============================================================================

def _integer(name, value, low, high):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) \
            or not low <= value <= high:
        raise ValueError(f"{name} must be an integer from {low} to {high}, got {value!r}")
    return int(value)


def _sequence(name, values, count):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError(f"{name} must be a list of {count} values, got {values!r}")
    if len(values) != count:
        raise ValueError(f"{name} holds {len(values)} values, {count} expected")
    return values


def _integers(name, values, count, low, high):
    values = _sequence(name, values, count)
    return tuple(_integer(f"{name}[{k}]", value, low, high) for k, value in enumerate(values))


def _flag(name, value):
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)) and value in (0, 1):
        return bool(value)
    raise ValueError(f"{name} must be a bool, got {value!r}")


def _number(name, value, low=-math.inf):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value) or value < low:
        bound = "" if low == -math.inf else f" of at least {low:g}"
        raise ValueError(f"{name} must be a finite number{bound}, got {value!r}")
    return float(value)


def _indices(name, values, count):
    try:
        values = list(values)
    except TypeError:
        raise ValueError(f"{name} must be a list of indices, got {values!r}") from None
    return frozenset(_integer(f"{name} entry", value, 0, count - 1) for value in values)


# =============================================================================
# Front
# =============================================================================

class Front:
    """Far-end voltages of the bus's bits at each slicer sample, and the decisions.

    Every pair takes the link's two-wire pulses of the linear driver fitted
    without its product term, so each level is within a quarter of that term
    of the link's DC solve. With pulses "switched" the cross pulses come
    instead from one isolated bit of the switched driver, because the linear
    driver's crosstalk is least several codes away from the switched driver's.
    """

    def __init__(self, link, seed=1, slicer_offsets=None, clock_shift=0.0, stuck_low=(),
                 silent_pairs=(), reference_shift=0.0, noise=None, pulses="fitted"):
        if not isinstance(link, Link):
            raise ValueError(f"link must be a lenmodo.model.Link, got {type(link).__name__}")
        if pulses not in PULSES:
            raise ValueError(f"pulses must be one of {', '.join(PULSES)}, got {pulses!r}")
        self.link = link
        self.pulses = pulses
        self.seed = _integer("seed", seed, 0, 2**63 - 1)
        if slicer_offsets is None:
            self.slicer_offsets = np.zeros(SLICERS)
        else:
            values = _sequence("slicer_offsets", slicer_offsets, SLICERS)
            self.slicer_offsets = np.array([_number(f"slicer_offsets[{k}]", value)
                                            for k, value in enumerate(values)])
        self.clock_shift = _number("clock_shift", clock_shift)
        self.reference_shift = _number("reference_shift", reference_shift)
        self.noise = link.budget.slicer_noise if noise is None else _number("noise", noise, 0.0)
        self.stuck_low = _indices("stuck_low", stuck_low, WIRES)
        self.silent_pairs = _indices("silent_pairs", silent_pairs, PAIRS)

        responses = self._responses()
        self._cursor_table(responses)
        self._fext = self._fext_table(responses)

        # cross pulses of silent pairs; the base stays that of the full pulses, so a
        # silent pair also loses its static crosstalk
        self._coupling = np.ones((PAIRS, 2, 2, 1))
        for pair in self.silent_pairs:
            self._coupling[pair, 0, 1] = self._coupling[pair, 1, 0] = 0.0

        self._rng = np.random.default_rng(self.seed)
        self._live = np.ones((WIRES, 1))
        self._live[sorted(self.stuck_low)] = 0.0
        self._bits = np.zeros((WIRES, HISTORY))
        self._origin = 0
        self._count = 0
        self._sample = -LATENCY
        self._pulses_key = None
        self._threshold_key = None

    # -------------------------------------------------------------------------
    # Pulses and cursor tables
    # -------------------------------------------------------------------------

    def _responses(self):
        """Far-end pulses of both bits at both wires for every modal code, (codes, bits, wires, time)."""
        link = self.link
        codes = range(parameters.MODAL_CODES)
        responses = np.array([link.bit_responses(code, fitted=True) for code in codes])
        if self.pulses == "switched":
            # one bit a period of the link's window, less the steady low state
            bits = np.zeros(link.count // link.samples_per_ui)
            bits[0] = 1
            _, pulse = link.pair_steady_state(bits, np.zeros_like(bits), list(codes))
            _, low = link.pair_steady_state(np.zeros_like(bits), np.zeros_like(bits), [0])
            lead = int(round(-link.time[0] / TIME_STEP))
            cross = np.roll(pulse[:, 1] - low[0, 1], lead, axis=-1)
            responses[:, 0, 1] = responses[:, 1, 0] = cross
        return responses

    def _cursor_table(self, responses):
        """Cursors of every (modal code, clock kind, clock code), newest bit's cursor last.

        Shape (modal codes, kinds, clock codes, wire, bit of the pair, cursor).
        The cursors span link.time wherever a sample can fall, so each sum of
        cursors is the pulse's DC gain.
        """
        link = self.link
        instants = link._instants()
        self.instants = np.stack([instants, instants]) + self.clock_shift
        time = link.time
        earliest = math.floor((time[0] - self.instants.max()) / UI)
        latest = math.ceil((time[-1] - self.instants.min()) / UI)
        self.cursors = np.arange(latest, earliest - 1, -1)
        self.newest = earliest
        self.oldest = latest

        at = self.instants[..., None] + self.cursors * UI
        table = np.empty((parameters.MODAL_CODES, KINDS, parameters.CLOCK_CODES, 2, 2, self.cursors.size))
        for code, pulses in enumerate(responses):
            for bit in (0, 1):
                for wire in (0, 1):
                    table[code, :, :, wire, bit] = np.interp(at, time, pulses[bit, wire], left=0.0, right=0.0)
        self.table = table

        # base: least-squares fit of the four DC states of the pair
        gain = table.sum(axis=-1)
        far = link.dc_levels()["far"]
        mean = np.array([np.mean([far[state][wire] for state in PAIR_STATES]) for wire in (0, 1)])
        self.base = mean - gain.sum(axis=-1) / 2

    def _fext_table(self, responses):
        link = self.link
        period = 2 * link.samples_per_ui
        pad = -link.count % period
        table = np.empty((parameters.MODAL_CODES, 2))
        for code, pulses in enumerate(responses):
            for victim, partner in ((0, 1), (1, 0)):
                pulse = np.append(pulses[partner, victim], np.zeros(pad))
                wave = pulse.reshape(-1, period).sum(axis=0)
                table[code, victim] = np.max(np.abs(wave - wave.mean()))
        return table

    # -------------------------------------------------------------------------
    # Bus
    # -------------------------------------------------------------------------

    def transmit(self, words):
        """Append one word a wire, bit 0 sent first."""
        self.transmit_words([_integers("words", words, WIRES, 0, 255)])

    def transmit_words(self, batch):
        """Append several words a wire, in order, each as in transmit()."""
        rows = [_integers(f"words[{k}]", words, WIRES, 0, 255) for k, words in enumerate(batch)]
        if not rows:
            return
        count = len(rows) * WORD_BITS
        bits = (np.array(rows).T[:, :, None] >> np.arange(WORD_BITS)) & 1
        self._make_room(count)
        start = self._count - self._origin
        self._bits[:, start:start + count] = bits.reshape(WIRES, count) * self._live
        self._count += count

    def _make_room(self, count):
        used = self._count - self._origin
        if used + count <= self._bits.shape[1]:
            return
        keep = min(max(self._origin, self._sample - self.oldest - WORD_BITS), self._count)
        drop = keep - self._origin
        self._bits[:, :used - drop] = self._bits[:, drop:used]
        self._origin = keep
        used -= drop
        if used + count > self._bits.shape[1]:
            self._bits = np.concatenate([self._bits, np.zeros_like(self._bits)], axis=1)

    def restart_receiver(self, offset):
        """Move every later sample by offset bits, as a re-phase of the RX dividers.

        A negative offset takes samples again that were already read, so a bench
        can keep the word boundary near the transmitter's over many restarts.
        """
        self._sample += _integer("offset", offset, -(WORD_BITS - 1), WORD_BITS - 1)

    def receive(self, controls):
        """Next word of every wire, bit k the decision of the k-th sample."""
        return self.receive_words(controls, 1)[0]

    def receive_words(self, controls, count):
        """Next count words of every wire under one set of controls, as count lists of eight."""
        if not isinstance(controls, Controls):
            raise ValueError(f"controls must be a Controls, got {type(controls).__name__}")
        count = _integer("count", count, 1, 64)
        modal = _integers("modal", controls.modal, PAIRS, 0, parameters.MODAL_CODES - 1)
        in_phase = _integer("in_phase", controls.in_phase, 0, parameters.CLOCK_CODES - 1)
        quadrature = _integer("quadrature", controls.quadrature, 0, parameters.CLOCK_CODES - 1)
        select = tuple(_flag(f"select[{k}]", value)
                       for k, value in enumerate(_sequence("select", controls.select, WIRES)))
        trim = _integers("trim", controls.trim, SLICERS, -TRIM_CODES, TRIM_CODES)
        short = _flag("short", controls.short)

        key = (modal, in_phase, quadrature, select)
        if key != self._pulses_key:
            self._pulses, self._levels = self._gather(*key)
            self._pulses_key = key
        if (trim, short) != self._threshold_key:
            self._thresholds = self._slicer_thresholds(trim, short).reshape(WIRES, 2)
            self._threshold_key = (trim, short)

        # bits that reach the samples, zero outside the history
        samples = count * WORD_BITS
        first = self._sample
        low, high = first - self.oldest, first + samples - self.newest
        segment = np.zeros((WIRES, high - low))
        start, stop = max(low, self._origin), min(high, self._count)
        if stop > start:
            segment[:, start - low:stop - low] = self._bits[:, start - self._origin:stop - self._origin]
        windows = sliding_window_view(segment, self.cursors.size, axis=1)
        windows = windows.reshape(PAIRS, 2, samples, -1).transpose(0, 2, 1, 3).reshape(PAIRS, samples, -1)

        volts = (windows @ self._pulses).transpose(0, 2, 1).reshape(WIRES, samples) + self._levels[:, None]
        thresholds = self._thresholds[:, (first + np.arange(samples)) % 2]
        decided = volts + self.noise * self._rng.standard_normal((WIRES, samples)) > thresholds
        self._sample += samples
        words = decided.reshape(WIRES, count, WORD_BITS) @ WORD_WEIGHTS
        return [[int(word) for word in words[:, k]] for k in range(count)]

    def _gather(self, modal, in_phase, quadrature, select):
        """Cursors of every wire as (pairs, both bits' cursors, wires of the pair), and base levels."""
        wires = np.arange(WIRES)
        kinds = np.array(select, dtype=int)
        codes = np.where(kinds == 1, quadrature, in_phase)
        codes_modal = np.array(modal)[wires // 2]
        pulses = self.table[codes_modal, kinds, codes, wires % 2]
        pulses = pulses.reshape(PAIRS, 2, 2, -1) * self._coupling
        pulses = pulses.reshape(PAIRS, 2, -1).transpose(0, 2, 1).copy()

        # a silent pair's partner never reaches it, so its level keeps to code zero's
        silent = np.isin(wires // 2, sorted(self.silent_pairs))
        return pulses, self.base[np.where(silent, 0, codes_modal), kinds, codes, wires % 2]

    def _slicer_thresholds(self, trim, short):
        rx = self.link.receive
        trim = np.array(trim)
        steps = np.where(trim >= 0, rx.trim_step_positive, rx.trim_step_negative)
        reference = rx.reference_short if short else rx.reference_long
        return reference + self.reference_shift + rx.slicer_offset + self.slicer_offsets + trim * steps

    # -------------------------------------------------------------------------
    # Figures of the front
    # -------------------------------------------------------------------------

    def levels(self, modal=0):
        """Far-end DC volts of both wires of a pair in each state (a, b), from the superposition."""
        modal = _integer("modal", modal, 0, parameters.MODAL_CODES - 1)
        gain = self.table[modal, 0, 0].sum(axis=-1)
        base = self.base[modal, 0, 0]
        return {(a, b): tuple(float(base[wire] + a * gain[wire, 0] + b * gain[wire, 1]) for wire in (0, 1))
                for a, b in PAIR_STATES}

    def fext_table(self, pair=0):
        """Peak crosstalk of each quiet victim at each modal code, V, (codes, victims).

        The partner toggles 1010 in steady state and the peak is taken over
        time against the victim's mean level.
        """
        pair = _integer("pair", pair, 0, PAIRS - 1)
        if pair in self.silent_pairs:
            return np.zeros_like(self._fext)
        return self._fext.copy()

    def least_fext_code(self, pair=0):
        """Modal code with the least crosstalk on the worse victim, the lowest on a tie."""
        return int(np.argmin(self.fext_table(pair).max(axis=1)))

    def sampling_offset(self, code):
        """In-phase sampling instant of a code from the link's eye centre, s, positive when late."""
        code = _integer("clock code", code, 0, parameters.CLOCK_CODES - 1)
        return float(fold(self.instants[0, code] - self.link.eye_centre))

    def step(self):
        """Largest step of rx_clock_delay, s."""
        return float(np.max(np.abs(np.diff(self.link.receive.clock_delay))))
