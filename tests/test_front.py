# =============================================================================
# test_front.py -- analog front of the bus for the logic testbench
# =============================================================================

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lenmodo import front as front_module
from lenmodo import model, parameters, prbs
from lenmodo.front import LATENCY, SLICERS, WIRES, Controls, Front, Impairments
from lenmodo.model import UI, Link

TT         = Path(__file__).resolve().parent / "cases" / "dies" / "tt.json"
MARGIN     = 6e-3      # V beyond a level, six times the slicer noise
WARM_UP    = 16        # words before the pulses' tails have settled
PRBS_WORDS = 40


@pytest.fixture(scope="module")
def link():
    return Link(*parameters.read(TT))


@pytest.fixture(scope="module")
def front(link):
    return Front(link)


def trim_for(link, volts):
    """Trim code whose threshold lies nearest a voltage."""
    return min(range(-model.TRIM_CODES, model.TRIM_CODES + 1), key=lambda k: abs(link.trim_threshold(k) - volts))


def controls(link, trim=0, modal=7, in_phase=None, quadrature=0, select=False, short=False):
    trim = (trim,) * SLICERS if isinstance(trim, int) else tuple(trim)
    select = (select,) * WIRES if isinstance(select, bool) else tuple(select)
    in_phase = link.clock_code() if in_phase is None else in_phase
    return Controls(trim, (modal,) * 4, in_phase, quadrature, select, short)


def centre_trims(link):
    thresholds = link.thresholds()
    return tuple(trim_for(link, thresholds[(s // 2) % 2]) for s in range(SLICERS))


def steady(front, controls, word, count=4):
    """Words read after the bus has carried one word on every wire for a while."""
    for _ in range(WARM_UP):
        front.transmit([word] * WIRES)
        front.receive(controls)
    read = set()
    for _ in range(count):
        front.transmit([word] * WIRES)
        read.update(front.receive(controls))
    return read


def stream_bits(count):
    """PRBS7 on every wire, wire w shifted by 16 w bits, (wires, bits)."""
    return np.array([np.roll(prbs.prbs7(count), -16 * wire) for wire in range(WIRES)])


def words_of(bits, cycle):
    chunk = bits[:, 8 * cycle:8 * cycle + 8]
    return [int(word) for word in chunk @ (1 << np.arange(8))]


def run(front, bits, controls, restarts=None):
    """Received bits by sample index, {n: (wires,)}, with restarts {cycle: offset}."""
    restarts = restarts or {}
    first, samples = -LATENCY, {}
    for cycle in range(bits.shape[1] // 8):
        if cycle in restarts:
            front.restart_receiver(restarts[cycle])
            first += restarts[cycle]
        front.transmit(words_of(bits, cycle))
        words = np.array(front.receive(controls))
        for k in range(8):
            samples[first + k] = (words >> k) & 1
        first += 8
    return samples


def bit_shift(link, instant):
    """d such that the sample at n UI + instant after bit 0's launch decides bit n + d.

    The main cursor is the UI in which the link's own pulse peaks at the eye
    centre, as the link's pattern eye takes it.
    """
    centre = link.eye_centre
    own = link.bit_responses(0)[0, 0]
    slots = np.arange(link.count // link.samples_per_ui)
    main = int(slots[np.argmax(np.interp(centre + slots * UI, link.time, own))])
    return int(round((instant - centre) / UI)) - main


def assert_stream(samples, bits, shift, wires=range(WIRES), skip=WARM_UP * 8):
    checked = 0
    for n, decided in samples.items():
        j = n + shift
        if n >= skip - LATENCY and 0 <= j < bits.shape[1]:
            for wire in wires:
                assert decided[wire] == bits[wire, j], f"wire {wire}, sample {n}"
            checked += 1
    assert checked > 100


# =============================================================================
# Levels and thresholds
# =============================================================================

def test_levels_match_the_link_dc_solve(link, front):
    far = link.dc_levels()["far"]
    levels = front.levels()
    for state in model.PAIR_STATES:
        for wire in (0, 1):
            assert levels[state][wire] == pytest.approx(far[state][wire], abs=1e-3), f"{state}, wire {wire}"
    assert levels[(1, 1)][0] - levels[(0, 0)][0] == pytest.approx(far[(1, 1)][0] - far[(0, 0)][0], rel=0.03)


def test_steady_levels_read_as_sent_and_flip_beyond_them(link):
    far = link.dc_levels()["far"]
    low, high = far[(0, 0)][0], far[(1, 1)][0]
    centre = controls(link, centre_trims(link))
    assert steady(Front(link), centre, 0x00) == {0x00}
    assert steady(Front(link), centre, 0xFF) == {0xFF}

    # low level: flips below it, holds above it
    assert steady(Front(link), controls(link, trim_for(link, low - MARGIN)), 0x00) == {0xFF}
    assert steady(Front(link), controls(link, trim_for(link, low + MARGIN)), 0x00) == {0x00}

    # high level: flips above it, holds below it
    assert steady(Front(link), controls(link, trim_for(link, high + MARGIN)), 0xFF) == {0x00}
    assert steady(Front(link), controls(link, trim_for(link, high - MARGIN)), 0xFF) == {0xFF}

    # short tap, reference shift and one slicer's offset move the thresholds
    below = controls(link, trim_for(link, low - MARGIN))
    assert steady(Front(link, reference_shift=2 * MARGIN), below, 0x00) == {0x00}
    rx = link.receive
    tap = replace(below, short=True, trim=(trim_for(link, low - MARGIN - rx.reference_short + rx.reference_long),) * SLICERS)
    assert steady(Front(link), tap, 0x00) == {0xFF}
    offsets = [0.0] * SLICERS
    offsets[0] = 2 * MARGIN
    front = Front(link, slicer_offsets=offsets)
    for _ in range(WARM_UP):
        front.transmit([0] * WIRES)
        words = front.receive(below)
    assert words == [0xAA] + [0xFF] * 7


# =============================================================================
# Timing
# =============================================================================

def test_prbs_reads_back_at_the_eye_centre(link):
    code = link.clock_code()
    bits = stream_bits(8 * PRBS_WORDS)
    trims = controls(link, centre_trims(link), in_phase=code)
    shift = bit_shift(link, link._instants()[code])
    assert_stream(run(Front(link), bits, trims), bits, shift)

    # a clock one UI late decides one bit later
    assert_stream(run(Front(link, clock_shift=UI), bits, trims), bits, shift + 1)

    # quadrature clock on every wire, in-phase code at the crossing
    quadrature = int(np.argmin(np.abs(model.fold(link._instants() - link.eye_centre))))
    crossing = int(np.argmin(np.abs(model.fold(link._instants() - link.eye_centre - UI / 2))))
    swapped = replace(trims, in_phase=crossing, quadrature=quadrature, select=(True,) * WIRES)
    shift = bit_shift(link, link._instants()[quadrature])
    assert_stream(run(Front(link), bits, swapped), bits, shift)


def test_restart_moves_the_samples(link):
    code = link.clock_code()
    bits = stream_bits(8 * PRBS_WORDS)
    trims = controls(link, centre_trims(link), in_phase=code)
    shift = bit_shift(link, link._instants()[code])
    samples = run(Front(link), bits, trims, restarts={4: 3, 9: 7})
    assert_stream(samples, bits, shift)
    assert min(samples) == -LATENCY and max(samples) == 8 * PRBS_WORDS - LATENCY + 10 - 1


def test_toggle_reads_alternate_bits_on_each_slicer(link):
    code = link.clock_code()
    shift = bit_shift(link, link._instants()[code])
    centre = centre_trims(link)
    expected = 0x55 if (shift - LATENCY) % 2 == 0 else 0xAA
    assert steady(Front(link), controls(link, centre, in_phase=code), 0x55) == {expected}

    # slicer 0 held off: wire 0 loses the bits that slicer 0 takes
    trims = list(centre)
    trims[0] = model.TRIM_CODES
    front = Front(link)
    held = controls(link, trims, in_phase=code)
    for _ in range(WARM_UP):
        front.transmit([0x55] * WIRES)
        words = front.receive(held)
    assert words == [expected & 0xAA] + [expected] * 7

    # an odd restart hands slicer 0 the odd bits of the word
    front.restart_receiver(1)
    for _ in range(2):
        front.transmit([0x55] * WIRES)
        words = front.receive(held)
    assert words[0] == (expected ^ 0xFF) & 0x55
    assert words[1:] == [expected ^ 0xFF] * 7


# =============================================================================
# Faults
# =============================================================================

def test_stuck_low_wire_reads_zeros_and_its_partner_works(link):
    code = link.clock_code()
    bits = stream_bits(8 * PRBS_WORDS)
    trims = controls(link, centre_trims(link), in_phase=code)
    samples = run(Front(link, stuck_low=(1,)), bits, trims)
    assert_stream(samples, bits, bit_shift(link, link._instants()[code]), wires=[0, 2, 3, 4, 5, 6, 7])
    assert all(decided[1] == 0 for decided in samples.values())


def test_silent_pair_takes_no_crosstalk(link):
    # partner toggles, victim quiet and sampled at the crossings with its threshold
    # 2.5 mV above its quiet level: the falling edges' crosstalk crosses it
    quadrature, _ = link.quadrature_code()
    levels = Front(link).levels(0)
    quiet = (levels[(0, 0)][1] + levels[(1, 0)][1]) / 2
    trims = [0] * SLICERS
    for victim in (1, 3):
        trims[2 * victim] = trims[2 * victim + 1] = trim_for(link, quiet + 2.5e-3)
    crossings = controls(link, trims, modal=0, quadrature=quadrature, select=True)

    def hits(front):
        counts = np.zeros(WIRES, dtype=int)
        for cycle in range(32):
            front.transmit([0x55, 0, 0x55, 0, 0, 0, 0, 0])
            words = front.receive(crossings)
            if cycle >= WARM_UP:
                counts += [bin(word).count("1") for word in words]
        return counts

    normal, silent = hits(Front(link, noise=0.0)), hits(Front(link, noise=0.0, silent_pairs=(0,)))
    assert normal[1] == normal[3] == 16 * 4
    assert silent[1] == 0 and silent[3] == 16 * 4

    front = Front(link, silent_pairs=(0,))
    assert not front.fext_table(0).any()
    assert np.array_equal(front.fext_table(1), Front(link).fext_table(1))


# =============================================================================
# Crosstalk and clock figures
# =============================================================================

def quiet_samples(link, front, codes, level):
    """The model's quiet victims, partner toggling, at the front's quadrature instant: deviation, (codes, victims, slicers)."""
    waves = link.quiet_victim_waveforms(codes, level)
    quiet = np.array(link.quiet_levels(level))
    t = np.arange(waves.shape[-1]) * model.TIME_STEP
    instants = np.mod(front.instants[1, front.quadrature_code()] + np.array([0, UI]), 2 * UI)
    return np.array([[np.interp(instants, t, wave) - quiet[victim] for victim, wave in enumerate(row)]
                     for row in waves])


def test_fext_table_samples_the_quiet_victim_at_the_crossing(link):
    switched = Front(link, pulses="switched")
    codes = [0, 4, 8, 12]
    table = switched.fext_table()
    assert table.shape == (32, 2, 2)
    # One switched bit's pulse superposes to the sign-flipping part of the quiet
    # victim's deviation, half the difference of its two slicers' samples, and
    # carries no same-sign part, the unit-driver front's own term. At code 12 that
    # part is -0.87 mV at the crossing, so the whole deviation differs by it. The
    # sign-flipping parts agree within 0.013 mV at these codes (tt dies).
    samples = quiet_samples(link, switched, codes, 0)
    flipping = np.abs(samples[..., 0] - samples[..., 1]) / 2
    same = (samples[..., 0] + samples[..., 1]) / 2
    assert np.allclose(table[codes, :, 0], flipping, atol=0.05e-3)
    assert np.abs(same).max() > 0.5e-3
    assert abs(switched.least_fext_code() - int(np.argmin(np.abs(quiet_samples(link, switched, range(32), 0))
                                                           .max(axis=(1, 2))))) <= 1
    assert table[0].max() > 4 * table.max(axis=(1, 2)).min()


def test_least_fext_code_ties_take_the_lowest(front):
    table = np.full((32, 2, 2), 2e-3)
    table[[9, 4, 20]] = 1e-3
    front._fext[0] = table
    assert front.least_fext_code() == 4
    table[3, 0, 0] = 0.5e-3
    assert front.least_fext_code() == 4
    table[3, 1, :] = 0.5e-3
    assert front.least_fext_code() == 4
    table[3, 0, 1] = 0.5e-3
    assert front.least_fext_code() == 3


def test_sampling_offset_and_step(link, front):
    code = link.clock_code()
    assert front.sampling_offset(code) == pytest.approx(link.sampling_offset(code), abs=1e-15)
    shifted = Front(link, clock_shift=40e-12)
    assert shifted.sampling_offset(code) == pytest.approx(float(model.fold(link.sampling_offset(code) + 40e-12)),
                                                          abs=1e-15)
    assert abs(front.sampling_offset(code)) <= front.step() / 2 + 1e-15

    delays = [k * 10e-12 for k in range(64)]
    delays[40:] = [d + 15e-12 for d in delays[40:]]
    transmit, receive = parameters.read(TT)
    stepped = Front(Link(transmit, replace(receive, clock_delay=tuple(delays))))
    assert stepped.step() == pytest.approx(25e-12)


# =============================================================================
# Garbled inputs
# =============================================================================

def test_garbled_inputs_fail(link, front):
    good = controls(link)
    cases = [
        ("words", lambda: front.transmit([0] * 7)),
        (r"words\[3\]", lambda: front.transmit([0, 0, 0, 256, 0, 0, 0, 0])),
        (r"words\[0\]", lambda: front.transmit([-1] + [0] * 7)),
        (r"words\[2\]", lambda: front.transmit([0, 0, 1.0, 0, 0, 0, 0, 0])),
        ("words", lambda: front.transmit(None)),
        ("controls", lambda: front.receive((0,) * 16)),
        ("trim", lambda: front.receive(replace(good, trim=(0,) * 15))),
        (r"trim\[5\]", lambda: front.receive(replace(good, trim=(0,) * 5 + (64,) + (0,) * 10))),
        (r"trim\[0\]", lambda: front.receive(replace(good, trim=(-64,) + (0,) * 15))),
        (r"modal\[2\]", lambda: front.receive(replace(good, modal=(0, 0, 32, 0)))),
        ("modal", lambda: front.receive(replace(good, modal=(0, 0, 0)))),
        ("in_phase", lambda: front.receive(replace(good, in_phase=64))),
        ("quadrature", lambda: front.receive(replace(good, quadrature=-1))),
        ("select", lambda: front.receive(replace(good, select=(False,) * 7))),
        (r"select\[1\]", lambda: front.receive(replace(good, select=(False, "yes") + (False,) * 6))),
        ("short", lambda: front.receive(replace(good, short=2))),
        ("offset", lambda: front.restart_receiver(25)),
        ("offset", lambda: front.restart_receiver(-25)),
        ("clock code", lambda: front.sampling_offset(64)),
        ("pair", lambda: front.fext_table(4)),
        ("link", lambda: Front(None)),
        ("seed", lambda: Front(link, seed=-1)),
        ("slicer_offsets", lambda: Front(link, slicer_offsets=[0.0] * 15)),
        (r"slicer_offsets\[2\]", lambda: Front(link, slicer_offsets=[0.0, 0.0, float("nan")] + [0.0] * 13)),
        ("clock_shift", lambda: Front(link, clock_shift=float("inf"))),
        ("reference_shift", lambda: Front(link, reference_shift="1 mV")),
        ("noise", lambda: Front(link, noise=-1e-3)),
        ("stuck_low", lambda: Front(link, stuck_low=(8,))),
        ("silent_pairs", lambda: Front(link, silent_pairs=(4,))),
        ("silent_pairs", lambda: Front(link, silent_pairs=3)),
        ("pulses", lambda: Front(link, pulses="nonlinear")),
    ]
    for name, call in cases:
        with pytest.raises(ValueError, match=name):
            call()


def test_batches_equal_single_words(link):
    words = [[(17 * k + 29 * w) % 256 for w in range(WIRES)] for k in range(24)]
    setting = controls(link, trim=3, quadrature=20, select=(True, False) * 4)
    single, batch = Front(link, noise=0.0), Front(link, noise=0.0)
    one_by_one = []
    for word in words:
        single.transmit(word)
        one_by_one.append(single.receive(setting))
    batch.transmit_words(words[:8])
    batched = batch.receive_words(setting, 8)
    batch.transmit_words(words[8:])
    batched += batch.receive_words(setting, 16)
    assert batched == one_by_one
    assert any(any(word) for word in batched)
    with pytest.raises(ValueError, match="count"):
        batch.receive_words(setting, 0)
    with pytest.raises(ValueError, match=r"words\[1\]"):
        batch.transmit_words([[0] * WIRES, [0] * 7])


# =============================================================================
# Impairments
# =============================================================================

LINKS = [("tt", "tt"), ("ss", "ss"), ("ff", "ff"), ("ss", "ff"), ("ff", "ss")]


def corner_link(transmit, receive):
    tx, _ = parameters.read(TT.with_name(f"{transmit}.json"))
    _, rx = parameters.read(TT.with_name(f"{receive}.json"))
    return Link(tx, rx)


@pytest.fixture(scope="module")
def unit_front(link):
    return Front(link, impairments=Impairments(unit_driver=True), noise=0.0)


def test_silicon_draws_are_seeded_different_and_within_their_limits():
    assert Impairments.silicon(5) == Impairments.silicon(5)
    assert Impairments.silicon(5).slicer_offsets != Impairments.silicon(6).slicer_offsets
    draws = [Impairments.silicon(seed) for seed in range(40)]
    assert all(draw.jitter == front_module.JITTER == 2e-12 for draw in draws)
    assert all(draw.neighbours and draw.unit_driver for draw in draws)

    offsets = np.array([draw.slicer_offsets for draw in draws])
    assert all(len(set(row)) == SLICERS for row in offsets)
    assert np.abs(offsets).max() <= front_module.OFFSET_LIMIT
    # 10 mV rms drawn again beyond 20 mV: 8.8 mV rms
    assert 0.0080 < np.sqrt(np.mean(offsets**2)) < 0.0096

    skews = np.array([draw.skew for draw in draws])
    spans = skews.max(axis=1) - skews.min(axis=1)
    assert spans.max() <= 5e-12
    assert np.median(spans) > 3e-12


@pytest.mark.parametrize("transmit, receive", LINKS)
def test_offsets_at_their_limit_stay_within_the_trim_reach(transmit, receive):
    link = corner_link(transmit, receive)
    far = link.dc_levels()["far"]
    rx = link.receive
    for wire in (0, 1):
        for level in (far[(0, 0)][wire], far[(1, 1)][wire]):
            for offset in (-front_module.OFFSET_LIMIT, front_module.OFFSET_LIMIT):
                error = level - (rx.reference_long + rx.slicer_offset + offset)
                code = error / (rx.trim_step_positive if error >= 0 else rx.trim_step_negative)
                assert abs(code) <= model.TRIM_CODES - 8, f"{transmit}/{receive} wire {wire}"


def test_slicer_offsets_of_the_impairments_move_the_thresholds(link):
    offsets = [0.0] * SLICERS
    offsets[3] = 4e-3
    plain = Front(link, impairments=Impairments())
    moved = Front(link, impairments=Impairments(slicer_offsets=tuple(offsets)), slicer_offsets=offsets)
    change = moved._slicer_thresholds((0,) * SLICERS, False) - plain._slicer_thresholds((0,) * SLICERS, False)
    assert change[3] == pytest.approx(8e-3) and not np.delete(change, 3).any()


def crossing_controls(front, modal=0):
    return Controls((0,) * SLICERS, (modal,) * 4, 0, front.quadrature_code(), (True,) * WIRES, False)


def toggled_volts(front, controls, words=64):
    for _ in range(WARM_UP):
        front.transmit([0x55] * WIRES)
        front.receive_volts(controls, 1)
    front.transmit_words([[0x55] * WIRES] * words)
    return np.concatenate([front.receive_volts(controls, 8) for _ in range(words // 8)], axis=1)


def test_jitter_has_its_rms_in_time(link):
    jitter = 3e-12
    still = Front(link, impairments=Impairments(), noise=0.0)
    shaken = Front(link, impairments=Impairments(jitter=jitter, seed=4), noise=0.0)
    controls = crossing_controls(still)
    base = toggled_volts(still, controls, 256)
    moved = toggled_volts(shaken, controls, 256)

    # slope at the crossing from clocks 2 ps either side
    early = toggled_volts(Front(link, impairments=Impairments(), noise=0.0, clock_shift=-2e-12), controls, 256)
    late = toggled_volts(Front(link, impairments=Impairments(), noise=0.0, clock_shift=2e-12), controls, 256)
    slope = (late - early) / 4e-12
    assert np.abs(slope).min() > 0.3e-3 / 1e-12
    times = (moved - base) / slope
    assert np.sqrt(np.mean(times**2)) == pytest.approx(jitter, rel=0.06)

    # common to the bus: every wire moves by the same time in a sample
    assert np.allclose(times, times[0], atol=0.05e-12)


def test_skew_delays_its_wire_alone(link):
    skew = [0.0] * WIRES
    skew[3] = 2.5e-12
    plain = Front(link, impairments=Impairments(), noise=0.0)
    skewed = Front(link, impairments=Impairments(skew=tuple(skew)), noise=0.0)
    earlier = Front(link, impairments=Impairments(), noise=0.0, clock_shift=-2.5e-12)
    controls = crossing_controls(plain)
    base, moved, shifted = (toggled_volts(front, controls) for front in (plain, skewed, earlier))
    assert np.array_equal(np.delete(moved, 3, axis=0), np.delete(base, 3, axis=0))

    # a wire that arrives late is sampled earlier on its own edge
    assert np.abs(moved[3] - base[3]).min() > 1e-3
    assert np.allclose(moved[3], shifted[3], atol=0.1e-3)


def test_unit_driver_holds_the_dc_levels_and_the_model_crosstalk_at_both_levels(link, unit_front):
    far = link.dc_levels()["far"]
    levels = unit_front.levels()
    for state in model.PAIR_STATES:
        assert levels[state] == pytest.approx(far[state], abs=1e-9)

    codes = [0, 8, 16]
    table = unit_front.fext_table()
    for level in (0, 1):
        expected = np.abs(quiet_samples(link, unit_front, codes, level)).max(axis=-1)
        assert np.allclose(table[codes, :, level], expected, atol=0.1e-3), f"level {level}"

    # the quiet-high victim leaves more at code 8 and less at code 16 than the quiet-low one
    assert table[8, 0, 1] > 2 * table[8, 0, 0]
    assert table[16, 0, 0] > 2 * table[16, 0, 1]
    worse = table.max(axis=(1, 2))
    assert unit_front.least_fext_code() == int(np.argmin(worse))
    assert worse[unit_front.least_fext_code()] == pytest.approx(table[unit_front.least_fext_code()].max())


def glitch_trace(front, modal, wire_level=0):
    """Victim wire 0's volts against time over one 32-bit period of its partner, 16 bits high, 16 low."""
    times, volts = [], []
    victim = 0xFF * wire_level
    for code in range(parameters.CLOCK_CODES):
        controls = Controls((0,) * SLICERS, (modal,) * 4, code, 0, (False,) * WIRES, False)
        for k in range(12):
            words = [victim] + [(0, 0, 0xFF, 0xFF)[k % 4]] + [0] * 6
            front.transmit(words)
            first = front._sample
            sampled = front.receive_volts(controls, 1)[0]
            if k >= 8:
                times.extend(front.instants[0, code] + (first + np.arange(8)) * UI)
                volts.extend(sampled)
    times = np.mod(np.array(times), 32 * UI)
    order = np.argsort(times)
    return times[order], np.array(volts)[order]


@pytest.mark.parametrize("peak", [-7e-3, 4e-3])
def test_same_sign_glitch_has_its_peak_on_both_partner_edges(link, peak):
    plain = glitch_trace(Front(link, impairments=Impairments(), noise=0.0), 0)
    times, volts = glitch_trace(Front(link, impairments=Impairments(), noise=0.0, same_sign_glitch=peak), 0)
    glitch = volts - plain[1]

    # partner rises in one half of the period and falls in the other
    halves = [glitch[(times >= k * 16 * UI) & (times < (k + 1) * 16 * UI)] for k in (0, 1)]
    for half in halves:
        extreme = half[np.argmax(np.abs(half))]
        assert extreme == pytest.approx(peak, rel=0.05)
        assert np.abs(half).max() == pytest.approx(abs(peak), rel=0.05)
    assert np.sign(glitch[np.abs(glitch) > 0.1 * abs(peak)]).tolist() == \
        [np.sign(peak)] * int(np.count_nonzero(np.abs(glitch) > 0.1 * abs(peak)))


def test_same_sign_glitch_moves_with_the_modal_code(link):
    plain = Front(link, impairments=Impairments(), noise=0.0)
    glitchy = Front(link, impairments=Impairments(), noise=0.0, same_sign_glitch=-7e-3)
    places = []
    for modal in (0, 24):
        times, volts = glitch_trace(glitchy, modal)
        glitch = volts - glitch_trace(plain, modal)[1]
        places.append(np.mod(times[np.argmin(glitch)], 16 * UI))
    assert 5e-12 < places[1] - places[0] < 40e-12


def test_same_sign_glitch_enters_the_fext_table(link, unit_front):
    glitchy = Front(link, impairments=Impairments(unit_driver=True), same_sign_glitch=-7e-3)
    plain, loud = unit_front.fext_table(), glitchy.fext_table()
    assert np.all(loud[:, :, 0] > plain[:, :, 0] + 4e-3)
    assert np.all(loud.max(axis=(1, 2)) > 5e-3)


def test_neighbour_pulses_are_the_model_bus(link):
    front = Front(link, impairments=Impairments(neighbours=True))
    for code in (0, 17):
        bus = link.bit_responses(code, on_bus=True, fitted=True)
        for side, wires in ((0, (0, 1)), (1, (4, 5))):
            for wire in (0, 1):
                for bit in (0, 1):
                    pulse = front.neighbour_pulse(side, wire, bit, code)
                    assert np.abs(pulse - bus[2 + bit, wires[wire]]).max() < 20e-6
    link._responses.pop((17, True, True), None)


def test_neighbouring_pair_reaches_a_quiet_wire(link):
    controls = crossing_controls(Front(link), modal=8)
    aggressor = [0x55, 0x55, 0, 0, 0, 0, 0, 0]

    def volts(front):
        for _ in range(WARM_UP):
            front.transmit(aggressor)
            front.receive_volts(controls, 1)
        front.transmit_words([aggressor] * 8)
        return front.receive_volts(controls, 8)

    # a quiet wire out of reach holds one value exactly; its mean can differ from
    # that value by a rounding step, so it is compared with its own first sample
    coupled_volts = volts(Front(link, impairments=Impairments(neighbours=True), noise=0.0))
    alone = volts(Front(link, impairments=Impairments(), noise=0.0))
    assert np.array_equal(alone[2:], np.repeat(alone[2:, :1], alone.shape[1], axis=1))
    assert np.array_equal(coupled_volts[4:], np.repeat(coupled_volts[4:, :1], alone.shape[1], axis=1))
    coupled = coupled_volts - coupled_volts.mean(axis=1, keepdims=True)

    # known answer: the bus's pulses of both bits of pair 0 at each wire of pair 1, over the toggle
    bus = link.bit_responses(8, on_bus=True, fitted=True)
    front = Front(link)
    instant = front.instants[1, front.quadrature_code()]
    cursors = np.arange(-2, 64)
    for wire in (2, 3):
        pulse = bus[0, wire] + bus[1, wire]
        expected = []
        for parity in (0, 1):
            ones = (parity - cursors) % 2 == 0
            expected.append(np.interp(instant + cursors[ones] * UI, link.time, pulse).sum())
        expected = np.array(expected) - np.mean(expected)
        assert np.abs(expected).max() > 40e-6
        found = np.unique(np.round(coupled[wire], 7))
        assert sorted(found) == pytest.approx(sorted(expected), abs=3e-6), f"wire {wire}"
    link._responses.pop((8, True, True), None)


def test_ideal_front_stays_as_it_was(link):
    assert not Front(link).detailed
    words = [[(37 * k + 11 * w) % 256 for w in range(WIRES)] for k in range(16)]
    setting = controls(link, trim=2)
    first, second = Front(link, seed=3), Front(link, seed=3, impairments=None, same_sign_glitch=None)
    first.transmit_words(words)
    second.transmit_words(words)
    assert first.receive_words(setting, 16) == second.receive_words(setting, 16)


def test_garbled_impairments_fail(link):
    cases = [
        ("jitter", lambda: Impairments(jitter=-1e-12)),
        ("jitter", lambda: Impairments(jitter=float("nan"))),
        ("jitter", lambda: Impairments(jitter=2e-9)),
        ("slicer_offsets", lambda: Impairments(slicer_offsets=(0.0,) * 15)),
        (r"slicer_offsets\[4\]", lambda: Impairments(slicer_offsets=(0.0,) * 4 + (0.5,) + (0.0,) * 11)),
        ("skew", lambda: Impairments(skew=(0.0,) * 7)),
        ("skew", lambda: Impairments(skew=(3e-12,) + (-3e-12,) + (0.0,) * 6)),
        ("neighbours", lambda: Impairments(neighbours="yes")),
        ("unit_driver", lambda: Impairments(unit_driver=2)),
        ("seed", lambda: Impairments(seed=-1)),
        ("seed", lambda: Impairments.silicon(1.5)),
        ("impairments", lambda: Front(link, impairments="silicon")),
        ("same_sign_glitch", lambda: Front(link, same_sign_glitch="7 mV")),
        ("same_sign_glitch", lambda: Front(link, same_sign_glitch=0.2)),
        ("same_sign_glitch", lambda: Front(link, same_sign_glitch=0.0)),
        ("same_sign_glitch", lambda: Front(link, same_sign_glitch=float("inf"))),
        ("coupling between pairs", lambda: Front(link, impairments=Impairments()).neighbour_pulse(0, 0, 0, 0)),
    ]
    for name, call in cases:
        with pytest.raises(ValueError, match=name):
            call()
