# =============================================================================
# front.py -- analog front of the bus for the logic testbench
# =============================================================================

import math
from dataclasses import asdict, dataclass

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from lenmodo import parameters
from lenmodo.model import LEAD, PAIR_STATES, TIME_STEP, TRIM_CODES, UI, Link, fold

WIRES, PAIRS, SLICERS = 8, 4, 16
WORD_BITS = 8

LATENCY  = 32          # bits, first sample index after a reset is -LATENCY
KINDS    = 2           # in-phase and quadrature clock
HISTORY  = 4096        # bits a wire held before old bits are dropped
PULSES   = ("fitted", "switched")
RESTART  = LATENCY - WORD_BITS   # bits, largest move of the samples at a restart or runt

# silicon impairments
JITTER         = 2.0e-12      # s rms, the model budget's random jitter
OFFSET_SPREAD  = 10e-3        # V rms of the slicers' own offsets
OFFSET_LIMIT   = 20e-3        # V, draws beyond it are drawn again
SKEW_LIMIT     = 2.5e-12      # s either side, so the bus spans the package's 5 ps

# unit driver
EDGE_HOLD      = 32           # UI that the partner holds each level around one edge
GLITCH_LEAD    = 14e-12       # s, turn-off ahead of turn-on of E1 and O1 for the glitch's shape
GLITCH_LIMIT   = 0.05         # V, largest same_sign_glitch

WORD_WEIGHTS = 1 << np.arange(WORD_BITS)


@dataclass
class Controls:
    trim:       tuple   # 16 signed ints -63..63, slicer 2w samples even bits of wire w, 2w+1 odd bits
    modal:      tuple   # 4 ints 0..31, modal code of each pair (wires 2p, 2p+1)
    in_phase:   int     # 0..63, in-phase rx_clock_delay code
    quadrature: int     # 0..63, quadrature rx_clock_delay code
    select:     tuple   # 8 bools, True where the wire's slicers take the quadrature clock
    short:      bool    # reference at its short-channel tap


@dataclass(frozen=True)
class Impairments:
    """What the logic meets on silicon and the ideal front leaves out."""

    jitter:         float = 0.0                 # s rms of every sample instant, common to the bus
    slicer_offsets: tuple = (0.0,) * SLICERS    # V, each slicer's own offset
    skew:           tuple = (0.0,) * WIRES      # s, each wire's late arrival
    neighbours:     bool  = False               # coupling between neighbouring pairs through the bus
    unit_driver:    bool  = False               # crosstalk of the switched driver unit by unit
    seed:           int   = 0                   # of the jitter draws

    def __post_init__(self):
        _number("jitter", self.jitter, 0.0)
        if self.jitter > 20e-12:
            raise ValueError(f"jitter must be at most 20 ps rms, got {self.jitter!r}")
        offsets = _sequence("slicer_offsets", self.slicer_offsets, SLICERS)
        for k, value in enumerate(offsets):
            if abs(_number(f"slicer_offsets[{k}]", value)) > 0.2:
                raise ValueError(f"slicer_offsets[{k}] must be within 200 mV, got {value!r}")
        skews = [_number(f"skew[{k}]", value) for k, value in enumerate(_sequence("skew", self.skew, WIRES))]
        if max(skews) - min(skews) > 2 * SKEW_LIMIT * (1 + 1e-9):
            raise ValueError(f"skew must span at most {2e12 * SKEW_LIMIT:.0f} ps, got "
                             f"{1e12 * (max(skews) - min(skews)):.2f} ps")
        _flag("neighbours", self.neighbours)
        _flag("unit_driver", self.unit_driver)
        _integer("seed", self.seed, 0, 2**63 - 1)

    @classmethod
    def silicon(cls, seed):
        """Every impairment at its stated size, offsets and skews drawn from the seed.

        The offsets spread 10 mV rms, half of the offset bench's raw spread,
        and stop at 20 mV, so that every recorded link, the opposite corners
        included, keeps its flip codes 8 codes inside the trim's range.
        """
        seed = _integer("seed", seed, 0, 2**63 - 1)
        rng = np.random.default_rng(seed)
        offsets = rng.normal(0.0, OFFSET_SPREAD, SLICERS)
        while np.any(np.abs(offsets) > OFFSET_LIMIT):
            beyond = np.abs(offsets) > OFFSET_LIMIT
            offsets[beyond] = rng.normal(0.0, OFFSET_SPREAD, int(beyond.sum()))
        skew = rng.uniform(-SKEW_LIMIT, SKEW_LIMIT, WIRES)
        return cls(jitter=JITTER, slicer_offsets=tuple(float(v) for v in offsets),
                   skew=tuple(float(v) for v in skew), neighbours=True, unit_driver=True, seed=seed)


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

    With impairments or a same_sign_glitch the front is detailed. Its own
    pulses are those above, and with the unit driver its cross pulses and
    same-sign pulses come from the switched driver unit by unit, for the
    victim low and high, so every DC level is the link's own. Impairments
    add jitter, slicer offsets, skew and the neighbouring pairs.
    """

    def __init__(self, link, seed=1, slicer_offsets=None, clock_shift=0.0, stuck_low=(),
                 silent_pairs=(), reference_shift=0.0, noise=None, pulses="fitted", impairments=None,
                 same_sign_glitch=None):
        if not isinstance(link, Link):
            raise ValueError(f"link must be a lenmodo.model.Link, got {type(link).__name__}")
        if pulses not in PULSES:
            raise ValueError(f"pulses must be one of {', '.join(PULSES)}, got {pulses!r}")
        if impairments is not None and not isinstance(impairments, Impairments):
            raise ValueError(f"impairments must be an Impairments or None, got {impairments!r}")
        if same_sign_glitch is not None:
            same_sign_glitch = _number("same_sign_glitch", same_sign_glitch)
            if not 0 < abs(same_sign_glitch) <= GLITCH_LIMIT:
                raise ValueError(f"same_sign_glitch must be a peak of 0 to {1e3 * GLITCH_LIMIT:.0f} mV either "
                                 f"sign, not zero, got {same_sign_glitch!r}")
        self.impairments = impairments
        self.same_sign_glitch = same_sign_glitch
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
        self._fext = {}
        self._edges = {}
        self.detailed = impairments is not None or same_sign_glitch is not None
        if self.detailed:
            self._detailed_tables(responses)

        # cross pulses of silent pairs; the base stays that of the full pulses, so a
        # silent pair also loses its static crosstalk
        self._coupling = np.ones((PAIRS, 2, 2, 1))
        for pair in self.silent_pairs:
            self._coupling[pair, 0, 1] = self._coupling[pair, 1, 0] = 0.0

        self._rng = np.random.default_rng(self.seed)
        self._jitter_rng = np.random.default_rng([self.seed, impairments.seed if impairments else 0])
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
        if self.pulses == "switched" and not (self.impairments and self.impairments.unit_driver):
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

    def _tables(self, pulses):
        """Cursors of pulses (codes, time) at every (modal code, kind, clock code), (codes, kinds, clock codes, cursor)."""
        at = self.instants[..., None] + self.cursors * UI
        return np.array([np.interp(at, self.link.time, pulse, left=0.0, right=0.0) for pulse in pulses])

    # -------------------------------------------------------------------------
    # Detailed front: unit driver, glitch and impairments
    # -------------------------------------------------------------------------

    def _detailed_tables(self, responses):
        """Cursors of every term of the detailed front, each (codes, kinds, clock codes, wire of the pair, cursor).

        A wire's partner moves it by a cross pulse that depends on the wire's
        own level, low or high, and by a same-sign pulse on every partner edge,
        also for each level. Between the levels the front weighs both by the
        wire's own level at the sample, which the own cursors give.
        """
        link = self.link
        far = link.dc_levels()["far"]
        impairments = self.impairments or Impairments()
        derivative = np.gradient(responses, TIME_STEP, axis=-1)
        own = np.stack([self.table[:, :, :, wire, wire] for wire in (0, 1)], axis=3)
        own_slope = np.stack([self._tables(derivative[:, wire, wire]) for wire in (0, 1)], axis=3)
        cross = np.stack([self.table[:, :, :, wire, 1 - wire] for wire in (0, 1)], axis=3)
        cross_slope = np.stack([self._tables(derivative[:, 1 - wire, wire]) for wire in (0, 1)], axis=3)

        # dc levels of each wire: own step, partner's step with the wire low and high
        step_own = np.array([far[(1, 0)][0] - far[(0, 0)][0], far[(0, 1)][1] - far[(0, 0)][1]])
        step_low = np.array([far[(0, 1)][0] - far[(0, 0)][0], far[(1, 0)][1] - far[(0, 0)][1]])
        step_high = np.array([far[(1, 1)][0] - far[(1, 0)][0], far[(1, 1)][1] - far[(0, 1)][1]])

        steps, same = (self._edge_responses(link) if impairments.unit_driver or self.same_sign_glitch is not None
                       else (None, None))
        if impairments.unit_driver:
            # pulses of the switched driver, each scaled to its exact dc step
            own = own * (step_own[:, None] / own.sum(axis=-1)[..., None])
            slopes = np.gradient(steps, TIME_STEP, axis=-1)
            cross = [np.stack([self._tables(steps[level])] * 2, axis=3) for level in (0, 1)]
            cross = [table * (step[:, None] / table.sum(axis=-1)[..., None])
                     for table, step in zip(cross, (step_low, step_high))]
            cross_slope = [np.stack([self._tables(slopes[level])] * 2, axis=3) for level in (0, 1)]
            base = np.broadcast_to(np.array([far[(0, 0)][0], far[(0, 0)][1]]), self.base.shape)
        else:
            cross, cross_slope = [cross, cross], [cross_slope, cross_slope]
            base = self.base
            same = None
        self.own_step = step_own if impairments.unit_driver else None

        # added glitch: the same-sign part that a lead of the exchanged units adds, scaled to its peak
        if self.same_sign_glitch is not None:
            added = self._edge_responses(self._glitch_link(link))[1] - self._edge_responses(link)[1]
            peak = added[0, 0].flat[np.argmax(np.abs(added[0, 0]))]
            added = added * (self.same_sign_glitch / peak)
            same = added if same is None else same + added
        glitch = None if same is None else [np.stack([self._tables(same[level])] * 2, axis=3) for level in (0, 1)]

        self._detail = {"own": own, "own_slope": own_slope, "low": cross[0], "high": cross[1],
                        "low_slope": cross_slope[0], "high_slope": cross_slope[1],
                        "glitch_low": None if glitch is None else glitch[0],
                        "glitch_high": None if glitch is None else glitch[1], "base": base}
        self._neighbour = self._neighbour_responses() if impairments.neighbours else None
        self.jitter = impairments.jitter
        self.skew = np.array(impairments.skew)
        self.slicer_offsets = self.slicer_offsets + np.array(impairments.slicer_offsets)

    def _edge_responses(self, link):
        """Far-end response of a quiet wire to one edge of its partner, wire low and wire high.

        Returns the cross pulse (the sign-flipping part as the pulse of one
        bit) and the same-sign part, each (levels, codes, time) on link.time,
        and zero from one UI before the partner's next edge. The pair is
        symmetric, so wire 0's responses serve both wires.
        """
        if link in self._edges:
            return self._edges[link]
        hold = EDGE_HOLD
        partner = np.concatenate([np.ones(hold, dtype=int), np.zeros(hold, dtype=int)])
        ui = link.samples_per_ui
        period = 2 * hold * ui
        index = np.arange(link.count) - int(round(-link.time[0] / TIME_STEP))
        cross, same = [], []
        for level in (0, 1):
            _, far = link.pair_steady_state(np.full(2 * hold, level), partner, range(parameters.MODAL_CODES))
            victim = far[:, 0]
            rise, fall = victim[:, index % period], victim[:, (index + period // 2) % period]
            step = (rise - fall) / 2
            earlier = (victim[:, (index - ui) % period] - victim[:, (index - ui + period // 2) % period]) / 2
            settled = (victim[:, period // 2 - ui:period // 2].mean(axis=-1) + victim[:, -ui:].mean(axis=-1)) / 2
            # after the hold the waves carry the next edge too
            inside = link.time < (hold - 1) * UI
            cross.append((step - earlier) * inside)
            same.append(((rise + fall) / 2 - settled[:, None]) * inside)
        self._edges[link] = (np.array(cross), np.array(same))
        return self._edges[link]

    @staticmethod
    def _glitch_link(link):
        """The link with E1 and O1 turning off GLITCH_LEAD ahead of their turn-on, for the glitch's shape."""
        transmit = link.transmit
        edges = link.unit_edges
        step = 0.5e-12 if transmit.unit_edges is None else transmit.unit_edge_step
        span = max(edge.time[-1] for unit in edges.values() for edge in unit.values()) + GLITCH_LEAD
        time = np.arange(-span, span + step / 2, step)
        table = {}
        for unit in parameters.UNITS:
            table[unit] = {}
            for name in parameters.UNIT_EDGES:
                on, other = name.startswith("on"), int(name[-1])
                edge = edges[unit][(on, other)]
                shift = GLITCH_LEAD if unit in ("E1", "O1") and not on else 0.0
                fraction = np.interp(time + shift, edge.time, edge.fraction,
                                     left=0.0 if on else 1.0, right=1.0 if on else 0.0)
                table[unit][name] = [float(v) for v in fraction]
        raw = asdict(transmit)
        raw.update(unit_edge_start=float(time[0]), unit_edge_step=step, unit_edges=table)
        return Link(parameters.transmit_die(raw), link.receive, link.length_mm, budget=link.budget,
                    driver=link.driver_model)

    def _neighbour_responses(self):
        """Pulses of pair 1's bits at the wires of pairs 0 and 2, split into even and odd parts.

        The odd part is that of modal code zero's delay, and moves with the
        aggressor pair's code. Returns (parts, sides, victim wire, bit, time).
        """
        link = self.link
        f = link.frequencies
        drive = link.driver.source.fitted
        pulses = link._unit_pulses
        transfer = link.bus_transfer
        late = np.exp(-2j * np.pi * f * link._odd_shift(0))
        parts = []
        for currents in ((drive.even * pulses["E0"], drive.even * pulses["E1"]),
                         (drive.odd * pulses["O0"] * late, -drive.odd * pulses["O1"] * late)):
            own, partner = currents
            own, partner = own[:, None], partner[:, None]
            spectra = np.array([transfer[:, :, 2] * own + transfer[:, :, 3] * partner,
                                transfer[:, :, 3] * own + transfer[:, :, 2] * partner]).transpose(0, 2, 1)
            spectra = spectra * np.exp(-2j * np.pi * f * LEAD)
            full = np.zeros(spectra.shape[:-1] + (link.count // 2 + 1,), dtype=complex)
            full[..., :f.size] = spectra
            wave = np.fft.irfft(full / TIME_STEP, link.count)
            parts.append(np.stack([wave[:, [0, 1]], wave[:, [4, 5]]]).transpose(0, 2, 1, 3))
        return np.array(parts)

    def neighbour_pulse(self, side, wire, bit, code):
        """Pulse of one bit of a pair at one wire of its neighbour on one side (0 left, 1 right), (time,)."""
        if self._neighbour is None:
            raise ValueError("this front has no coupling between pairs")
        shift = self.link._odd_shift(code) - self.link._odd_shift(0)
        even, odd = self._neighbour[0, side, wire, bit], self._neighbour[1, side, wire, bit]
        return even + np.interp(self.link.time - shift, self.link.time, odd, left=0.0, right=0.0)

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
        keep = min(max(self._origin, self._sample - self.oldest - RESTART - 1), self._count)
        drop = keep - self._origin
        self._bits[:, :used - drop] = self._bits[:, drop:used]
        self._origin = keep
        used -= drop
        if used + count > self._bits.shape[1]:
            self._bits = np.concatenate([self._bits, np.zeros_like(self._bits)], axis=1)

    def restart_receiver(self, offset):
        """Move every later sample by offset bits, as a re-phase of the RX dividers or a runt.

        A negative offset takes samples again that were already read, so a bench
        can keep the word boundary near the transmitter's over many restarts.
        """
        self._sample += _integer("offset", offset, -RESTART, RESTART)

    def receive(self, controls):
        """Next word of every wire, bit k the decision of the k-th sample."""
        return self.receive_words(controls, 1)[0]

    def receive_words(self, controls, count):
        """Next count words of every wire under one set of controls, as count lists of eight."""
        first = self._sample
        volts = self.receive_volts(controls, count)
        samples = volts.shape[1]
        thresholds = self._thresholds[:, (first + np.arange(samples)) % 2]
        decided = volts + self.noise * self._rng.standard_normal((WIRES, samples)) > thresholds
        words = decided.reshape(WIRES, samples // WORD_BITS, WORD_BITS) @ WORD_WEIGHTS
        return [[int(word) for word in words[:, k]] for k in range(samples // WORD_BITS)]

    def receive_volts(self, controls, count):
        """Far-end volts at the samples of the next count words, before the slicers' noise, (wires, samples)."""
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
            if self.detailed:
                self._pulses = self._gather_detailed(*key)
            else:
                self._pulses, self._levels = self._gather(*key)
            self._pulses_key = key
        if (trim, short) != self._threshold_key:
            self._thresholds = self._slicer_thresholds(trim, short).reshape(WIRES, 2)
            self._threshold_key = (trim, short)

        # bits that reach the samples, zero outside the history
        samples = count * WORD_BITS
        first = self._sample
        low, high = first - self.oldest - self.detailed, first + samples - self.newest
        segment = np.zeros((WIRES, high - low))
        start, stop = max(low, self._origin), min(high, self._count)
        if stop > start:
            segment[:, start - low:stop - low] = self._bits[:, start - self._origin:stop - self._origin]
        if self.detailed:
            volts = self._volts(segment, samples)
        else:
            windows = sliding_window_view(segment, self.cursors.size, axis=1)
            windows = windows.reshape(PAIRS, 2, samples, -1).transpose(0, 2, 1, 3).reshape(PAIRS, samples, -1)
            volts = (windows @ self._pulses).transpose(0, 2, 1).reshape(WIRES, samples) + self._levels[:, None]
        self._sample += samples
        return volts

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

    def _gather_detailed(self, modal, in_phase, quadrature, select):
        """Cursors of every term for every wire, each (wires, cursor), and the wires' base levels."""
        wires = np.arange(WIRES)
        kinds = np.array(select, dtype=int)
        codes = np.where(kinds == 1, quadrature, in_phase)
        codes_modal = np.array(modal)[wires // 2]
        index = (codes_modal, kinds, codes, wires % 2)
        live = ~np.isin(wires // 2, sorted(self.silent_pairs))[:, None]
        detail = self._detail
        terms = {name: None if table is None else table[index] for name, table in detail.items() if name != "base"}
        for name in ("low", "high", "low_slope", "high_slope", "glitch_low", "glitch_high"):
            if terms[name] is not None:
                terms[name] = terms[name] * live
        terms["base"] = detail["base"][np.where(live[:, 0], codes_modal, 0), kinds, codes, wires % 2]
        terms["own_gain"] = terms["own"].sum(axis=-1)

        # neighbours: every bit of the pairs either side, at the modal code of its own pair
        if self._neighbour is not None:
            at = self.instants[kinds, codes][:, None] + self.cursors * UI
            neighbours = np.zeros((WIRES, WIRES, self.cursors.size))
            for wire in wires:
                pair = wire // 2
                for other, side in ((pair - 1, 1), (pair + 1, 0)):
                    if 0 <= other < PAIRS:
                        for bit in (0, 1):
                            pulse = self.neighbour_pulse(side, wire % 2, bit, int(modal[other]))
                            neighbours[wire, 2 * other + bit] = np.interp(at[wire], self.link.time, pulse,
                                                                          left=0.0, right=0.0)
            terms["neighbours"] = neighbours.transpose(1, 2, 0).reshape(WIRES * self.cursors.size, WIRES)
        return terms

    def _volts(self, segment, samples):
        """Far-end volts of every wire at every sample of the detailed front, (wires, samples)."""
        terms = self._pulses
        bits = sliding_window_view(segment[:, 1:], self.cursors.size, axis=1)
        edges = sliding_window_view(np.abs(np.diff(segment, axis=1)), self.cursors.size, axis=1)
        partner = np.arange(WIRES) ^ 1

        own = np.einsum("wsc,wc->ws", bits, terms["own"])
        level = np.clip(own / terms["own_gain"][:, None], 0.0, 1.0)
        other = bits[partner]
        volts = (terms["base"][:, None] + own + (1 - level) * np.einsum("wsc,wc->ws", other, terms["low"])
                 + level * np.einsum("wsc,wc->ws", other, terms["high"]))
        if terms["glitch_low"] is not None:
            moved = edges[partner]
            volts += ((1 - level) * np.einsum("wsc,wc->ws", moved, terms["glitch_low"])
                      + level * np.einsum("wsc,wc->ws", moved, terms["glitch_high"]))
        if "neighbours" in terms:
            volts += (bits.transpose(1, 0, 2).reshape(samples, -1) @ terms["neighbours"]).T

        # jitter common to the bus and each wire's skew, to first order in the slope
        if self.jitter or self.skew.any():
            late = self.jitter * self._jitter_rng.standard_normal(samples)[None, :] - self.skew[:, None]
            slope = (np.einsum("wsc,wc->ws", bits, terms["own_slope"])
                     + (1 - level) * np.einsum("wsc,wc->ws", other, terms["low_slope"])
                     + level * np.einsum("wsc,wc->ws", other, terms["high_slope"]))
            volts += slope * late
        return volts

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
        if self.detailed:
            detail = self._detail
            own = detail["own"][modal, 0, 0].sum(axis=-1)
            low, high = detail["low"][modal, 0, 0].sum(axis=-1), detail["high"][modal, 0, 0].sum(axis=-1)
            base = detail["base"][modal, 0, 0]
            return {(a, b): tuple(float(base[wire] + (a, b)[wire] * own[wire]
                                        + (a, b)[1 - wire] * (high if (a, b)[wire] else low)[wire])
                                  for wire in (0, 1))
                    for a, b in PAIR_STATES}
        gain = self.table[modal, 0, 0].sum(axis=-1)
        base = self.base[modal, 0, 0]
        return {(a, b): tuple(float(base[wire] + a * gain[wire, 0] + b * gain[wire, 1]) for wire in (0, 1))
                for a, b in PAIR_STATES}

    def quadrature_code(self):
        """Quadrature code nearest the crossing of a toggling wire, as CROSSING finds it."""
        _, crossing = self.link.quadrature_code()
        return int(np.argmin(np.abs(fold(self.instants[1] - crossing))))

    def fext_table(self, pair=0):
        """Crosstalk that MODAL measures on each quiet victim, V, (modal codes, victims, victim levels).

        The partner toggles 1010 in steady state and the victim is sampled at
        the quadrature code of the crossing by both of its slicers. Each entry
        is the larger deviation of the two samples from the victim's quiet
        level, the mean of its levels with the partner held low and held high.
        Jitter, noise and the slicers' offsets are left out, and each wire's
        skew is kept.
        """
        pair = _integer("pair", pair, 0, PAIRS - 1)
        if pair in self.silent_pairs:
            return np.zeros((parameters.MODAL_CODES, 2, 2))
        if pair not in self._fext:
            self._fext[pair] = self._measure_fext(pair)
        return self._fext[pair].copy()

    def _measure_fext(self, pair):
        code = self.quadrature_code()
        toggle = np.array([(parity - self.cursors) % 2 for parity in (0, 1)], dtype=float)
        table = np.empty((parameters.MODAL_CODES, 2, 2))
        for victim in (0, 1):
            if self.detailed:
                detail = self._detail
                late = -self.skew[2 * pair + victim] if self.impairments else 0.0
                for level in (0, 1):
                    name = ("low", "high")[level]
                    cross = detail[name][:, 1, code, victim]
                    slope = detail[f"{name}_slope"][:, 1, code, victim]
                    glitch = detail[f"glitch_{name}"]
                    glitch = 0.0 if glitch is None else glitch[:, 1, code, victim].sum(axis=-1)
                    deviation = (cross @ toggle.T - cross.sum(axis=-1)[:, None] / 2 + glitch[..., None]
                                 + late * (slope @ toggle.T))
                    table[:, victim, level] = np.max(np.abs(deviation), axis=-1)
            else:
                cross = self.table[:, 1, code, victim, 1 - victim]
                deviation = cross @ toggle.T - cross.sum(axis=-1)[:, None] / 2
                table[:, victim, :] = np.max(np.abs(deviation), axis=-1)[:, None]
        return table

    def least_fext_code(self, pair=0):
        """Modal code with the least crosstalk on the worse victim and level, the lowest on a tie."""
        return int(np.argmin(self.fext_table(pair).max(axis=(1, 2))))

    def sampling_offset(self, code):
        """In-phase sampling instant of a code from the link's eye centre, s, positive when late."""
        code = _integer("clock code", code, 0, parameters.CLOCK_CODES - 1)
        return float(fold(self.instants[0, code] - self.link.eye_centre))

    def step(self):
        """Largest step of rx_clock_delay, s."""
        return float(np.max(np.abs(np.diff(self.link.receive.clock_delay))))
