# =============================================================================
# logiccases.py -- cases of the closed-loop logic testbench (cocotb)
# =============================================================================

import json
import os
import random
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer

from lenmodo import parameters
from lenmodo.front import PAIRS, SLICERS, WIRES, Controls, Front, Impairments
from lenmodo.model import Link, fold

ROOT = Path(__file__).resolve().parent.parent
DIES = ROOT / "tests" / "cases" / "dies"

STATES = ("RESET", "LINK", "CLOCKS", "OFFSET", "PHASE", "CROSSING", "MODAL", "PRBS", "ALIGN",
          "READY", "FAIL")
CAUSES = ("none", "sideband", "receive clock", "trim range", "dead wire", "no eye", "no crossing",
          "PRBS lock", "align")
READY = STATES.index("READY")
FAIL = STATES.index("FAIL")
OFFSET = STATES.index("OFFSET")
PHASE = STATES.index("PHASE")
CROSSING = STATES.index("CROSSING")
MODAL = STATES.index("MODAL")

TRAINING_TICKS  = 400_000      # word-clock cycles allowed for one bring-up
POLL_TICKS      = 64
BATCH           = 8          # word-clock cycles a call of the front, as in the testbench
TICK            = 4          # ns
USER_TICKS      = 4_000        # word-clock cycles of user words after each bring-up
LONG_USER_TICKS = 55_000       # 220 us, past a word slip at 200 ppm (every 40 us)
LATE_TICKS      = 26_000       # 104 us
PHASE_LIMIT     = 15e-12       # beyond one rx_clock_delay step
RESTARTS        = 4
STUCK_WIRE      = 2
SILENT_PAIR     = 1
OFFSET_SLICER   = 5
OFFSET_BEYOND   = 0.150        # V, past the trim DAC's full scale
REFERENCE_SHIFT = 0.030        # V
CENTRE_LIMIT    = 2            # trim steps between the loaded threshold and the levels' mid
RUNT_SHIFT      = -2           # bits: the RX divider counts a runt as one more 1 GHz edge
WIDTH = {"trim": 7 * SLICERS, "in_phase": 6, "quadrature": 6, "select": WIRES, "short": 1, "modal": 20}

# steps of rx_half's sequencer at which the trace reads it
OFFSET_MEASURED          = 4    # left with the ones counted
PHASE_SETTLING           = 3    # entered with the scan's code set
PHASE_MEASURED           = 4    # left with the errors counted
PHASE_CODE_KEPT          = 14   # entered once the kept code is in place
CROSSING_SETTLING        = 5
CROSSING_MEASURED        = 6
MODAL_SEARCH_ENDED       = 26
MODAL_CODE_SEARCHED      = 11   # left with the flip points of one code in place
MODAL_SETTINGS_DONE      = 13   # entered once every setting has written its deviations
UI_CODES_TABLE           = 45   # rx_half's UI without two edges of one kind
DEVIATION_LIMIT          = 255  # eighth trim codes, rx_half's saturation
TRACE_FILE               = "training_trace_{corner}.json"


# =============================================================================
# Links of the recorded corners
# =============================================================================

_links = {}


def link(transmit, receive=None, length=30):
    """Link with the transmitting die from one corner file and the receiving die from another."""
    receive = receive or transmit
    key = (transmit, receive, length)
    if key not in _links:
        tx, _ = parameters.read(DIES / f"{transmit}.json")
        _, rx = parameters.read(DIES / f"{receive}.json")
        _links[key] = Link(tx, rx, length)
    return _links[key]


def switched_front(link, **options):
    """Front whose crosstalk pulses follow the switched driver, as the transistors do."""
    return Front(link, pulses="switched", **options)


def silicon_front(link, seed, **options):
    """Switched front with every silicon impairment, drawn from the seed."""
    return Front(link, pulses="switched", seed=seed, impairments=Impairments.silicon(seed), **options)


def decode_controls(value):
    fields = {}
    for name, width in WIDTH.items():
        fields[name] = value & ((1 << width) - 1)
        value >>= width
    trims = []
    for s in range(SLICERS):
        code = (fields["trim"] >> (7 * s)) & 0x7F
        trims.append(-(code & 0x3F) if code & 0x40 else code & 0x3F)
    return Controls(trim=tuple(trims),
                    modal=tuple((fields["modal"] >> (5 * p)) & 0x1F for p in range(4)),
                    in_phase=fields["in_phase"], quadrature=fields["quadrature"],
                    select=tuple(bool((fields["select"] >> w) & 1) for w in range(WIRES)),
                    short=bool(fields["short"]))


# =============================================================================
# Testbench
# =============================================================================

class Bench:
    """Both halves around one analog front, one call of the front a word-clock cycle."""

    def __init__(self, dut, seed):
        self.dut = dut
        self.random = random.Random(seed)
        self.front = None
        self.checks = []
        self.notes = []
        self.ticks = 0
        self.unknown = 0
        self._controls_value = None
        self._controls = None
        self._receiving = False
        self._boundary = 0
        self._runts = 0

    # -------------------------------------------------------------------------
    # Word-clock loop
    # -------------------------------------------------------------------------

    async def loop(self):
        dut = self.dut
        edge = RisingEdge(dut.batch_clock)
        mask = (1 << 8) - 1
        while True:
            await edge
            self.ticks += BATCH
            if self.front is None:
                continue
            try:
                serial = int(dut.serial_batch.value)
                value = int(dut.controls.value)
                running = int(dut.running_batch.value)
                runts = int(dut.runt_edges.value)
            except ValueError:
                self.unknown += 1
                continue
            self.front.transmit_words([[(serial >> (64 * k + 8 * w)) & mask for w in range(WIRES)]
                                       for k in range(BATCH)])
            if value != self._controls_value:
                self._controls_value = value
                self._controls = decode_controls(value)

            # a divider restarts on a whole 1 GHz cycle, at a word boundary of its own
            previous = self._receiving
            for k in range(BATCH):
                now = bool((running >> k) & 1)
                if now and not previous:
                    boundary = self.random.choice((0, 2, 4, 6))
                    self.front.restart_receiver(boundary - self._boundary)
                    self._boundary = boundary
                previous = now
            self._receiving = previous

            # each runt since the last batch moves the word boundary by one 1 GHz cycle
            for _ in range(runts - self._runts):
                self.front.restart_receiver(RUNT_SHIFT)
                self._boundary += RUNT_SHIFT
            self._runts = runts
            received = self.front.receive_words(self._controls, BATCH)
            dut.deserializer_batch.value = sum(word << (64 * k + 8 * w) for k, words in enumerate(received)
                                               for w, word in enumerate(words))

    # -------------------------------------------------------------------------
    # Controls of the dies
    # -------------------------------------------------------------------------

    async def reset_both(self, front, short=False):
        dut = self.dut
        dut.tx_reset_n.value = 0
        dut.rx_reset_n.value = 0
        dut.compare.value = 0
        await Timer(TICK * 16, "ns")
        self.front = front
        self._receiving = False
        self._boundary = 0
        self._runts = int(dut.runt_edges.value)
        if short:
            await self.write_register(0x00, 0b010, hold_reset=True)
        dut.rx_reset_n.value = 1
        dut.tx_reset_n.value = 1

    async def write_register(self, address, value, hold_reset=False):
        dut = self.dut
        if hold_reset:
            # the register block leaves reset with the receive half; set short right after
            dut.rx_reset_n.value = 1
            await Timer(40, "ns")
        await RisingEdge(dut.rx_reference_clock)
        dut.register_address.value = address
        dut.register_write_data.value = value
        dut.register_write.value = 1
        await RisingEdge(dut.rx_reference_clock)
        dut.register_write.value = 0

    def state(self):
        return int(self.dut.receive.state.value)

    def status(self):
        receive = self.dut.receive
        return {"state": STATES[int(receive.state.value)],
                "cause": CAUSES[int(receive.cause.value)],
                "fail_state": STATES[int(receive.fail_state.value)],
                "fail_index": int(receive.fail_index.value)}

    def codes(self):
        controls = decode_controls(int(self.dut.controls.value))
        receive = self.dut.receive
        return {"in_phase": controls.in_phase, "quadrature": controls.quadrature,
                "modal": [int(receive.modal_code[p].value) for p in range(4)],
                "transmit_modal": list(controls.modal), "trim": list(controls.trim),
                "ui_codes": int(receive.ui_codes.value),
                "low": [self._signed(receive.low_code[s].value) for s in range(SLICERS)],
                "high": [self._signed(receive.high_code[s].value) for s in range(SLICERS)],
                "trainings": int(receive.trainings.value),
                "crossing_start": int(receive.start_code.value),
                "crossing_at": [int(receive.crossing_at[w].value) for w in range(WIRES)],
                "crossing_code": int(receive.crossing_code.value)}

    @staticmethod
    def _signed(value):
        value = int(value)
        return value - 256 if value > 127 else value

    async def settle(self, limit=TRAINING_TICKS, leave=(READY, FAIL)):
        """Run until the receive half reaches one of the states, or the limit."""
        start = self.ticks
        while self.ticks - start < limit:
            await Timer(TICK * POLL_TICKS, "ns")
            if self.state() in leave:
                return STATES[self.state()]
        return None

    async def user_words(self, ticks=USER_TICKS):
        """Whole user words compared over a number of word-clock cycles: (compared, wrong)."""
        dut = self.dut
        compared, wrong = int(dut.words_compared.value), int(dut.word_errors.value)
        dut.compare.value = 1
        await Timer(TICK * ticks, "ns")
        dut.compare.value = 0
        await Timer(TICK * 2, "ns")
        return int(dut.words_compared.value) - compared, int(dut.word_errors.value) - wrong

    # -------------------------------------------------------------------------
    # Checks
    # -------------------------------------------------------------------------

    def ended(self, reached):
        status = self.status()
        return (f"ended in {reached or 'no state within the limit'}, cause {status['cause']} in "
                f"{status['fail_state']}, index {status['fail_index']}")

    def check(self, name, passed, detail):
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        cocotb.log.info(f"{'pass' if passed else 'MISS'}  {name}: {detail}")

    async def bring_up(self, name, front, short=False, words=USER_TICKS):
        """Reset, training to READY and user words compared; the codes found."""
        await self.reset_both(front, short)
        start = self.ticks
        reached = await self.settle()
        status = self.status()
        codes = self.codes()
        self.check(f"{name}: READY", reached == "READY",
                   f"ended in {reached or 'no state within the limit'} after {self.ticks - start} word "
                   f"cycles, cause {status['cause']} in {status['fail_state']}, index {status['fail_index']}")
        if reached == "READY":
            compared, wrong = await self.user_words(words)
            self.check(f"{name}: user words", compared > 0 and wrong == 0,
                       f"{compared} words compared, {wrong} wrong")
        return reached, codes

    def phase_check(self, name, front, codes):
        offset = front.sampling_offset(codes["in_phase"])
        limit = front.step() + PHASE_LIMIT
        self.check(f"{name}: sampling phase", abs(offset) <= limit,
                   f"in-phase code {codes['in_phase']} samples {1e12 * offset:+.1f} ps from the eye "
                   f"centre, limit {1e12 * limit:.1f} ps")

    def crossing_check(self, name, front, codes):
        link = front.link
        _, crossing = link.quadrature_code()
        instant = link._instants()[codes["quadrature"]] + front.clock_shift
        error = float(fold(instant - crossing))
        limit = front.step() + PHASE_LIMIT
        self.check(f"{name}: crossing", abs(error) <= limit,
                   f"quadrature code {codes['quadrature']} samples {1e12 * error:+.1f} ps from the "
                   f"crossing, limit {1e12 * limit:.1f} ps")

    def finish(self, case):
        self.check(f"{case}: no unknown value read", self.unknown == 0,
                   f"{self.unknown} word cycles with X or Z on the serial words or codes")
        underflow = str(self.dut.underflow.value)
        self.check(f"{case}: TX FIFO never empty", underflow == "0",
                   f"underflow flag {underflow} at the end of the case")
        runts = int(self.dut.runt_edges.value)
        cocotb.log.info(f"runt edges on the RX word clock: {runts}")
        path = os.environ.get("LENMODO_RESULT")
        if path:
            Path(path).write_text(json.dumps({"case": case, "checks": self.checks, "notes": self.notes,
                                              "ticks": self.ticks, "runt_edges": runts}, indent=1))


# =============================================================================
# Training trace
# =============================================================================

class TrainingTrace:
    """OFFSET's searches, PHASE's in-phase scans, CROSSING's steps and MODAL's deviations, read from rx_half.

    Each value is read at a step change that follows the one which wrote it,
    so that no value is read in the cycle of its own update.
    """

    def __init__(self, dut):
        self.dut = dut
        self.offset = [{"level": level, "steps": []} for level in (0, 1)]
        self.phase = []
        self.crossing = {"start_code": None, "steps": [], "crossing_at": None, "below": None,
                         "crossing_code": None}
        codes = parameters.MODAL_CODES
        self.deviation = None
        self.levels = {"low": [[0] * codes for _ in range(PAIRS)], "high": [[0] * codes for _ in range(PAIRS)]}
        self.settings = 0
        self._scan = None
        self._pending = None

    async def watch(self):
        receive = self.dut.receive
        previous = None
        while True:
            await receive.step.value_change
            state, step = int(receive.state.value), int(receive.step.value)
            if state == OFFSET:
                self._offset(previous, step)
            elif state == PHASE:
                self._phase(previous, step)
            elif state == CROSSING:
                self._crossing(previous, step)
            elif state == MODAL:
                self._modal(previous, step)
            previous = step

    # -------------------------------------------------------------------------
    # Reads of rx_half
    # -------------------------------------------------------------------------

    def _signed(self, name, index):
        return getattr(self.dut.receive, name)[index].value.to_signed()

    def _results(self):
        return int(self.dut.receive.result_data.value)

    @staticmethod
    def _ones(results, slicer):
        return (results >> (16 * WIRES + 10 * slicer)) & 0x3FF

    @staticmethod
    def _errors(results, wire):
        return (results >> (16 * wire)) & 0xFFFF

    # -------------------------------------------------------------------------
    # States
    # -------------------------------------------------------------------------

    def _offset(self, previous, step):
        if previous == OFFSET_MEASURED and step in (2, 5):
            results = self._results()
            level = int(self.dut.receive.level.value)
            self.offset[level]["steps"].append({
                "trim": [self._signed("trim_of", s) for s in range(SLICERS)],
                "ones": [self._ones(results, s) for s in range(SLICERS)]})

    def _phase(self, previous, step):
        receive = self.dut.receive
        if previous == 0 and step == 1:
            self._scan = [None] * parameters.CLOCK_CODES
        elif self._scan is None:
            return
        elif previous == 2 and step == PHASE_SETTLING:
            self._pending = int(receive.code.value)
        elif previous == PHASE_MEASURED and step in (2, 5):
            results = self._results()
            self._scan[self._pending] = sum(self._errors(results, w) for w in range(WIRES))
        elif step == PHASE_CODE_KEPT:
            passed = int(receive.pass_map.value)
            self.phase.append({
                "repeat": bool(int(receive.repeat_phase.value)), "errors": self._scan,
                "pass_map": [(passed >> code) & 1 for code in range(parameters.CLOCK_CODES)],
                "ui_codes": int(receive.ui_codes.value), "ui_found": self._ui_found(receive),
                "phase_code": int(receive.phase_code.value)})
            self._scan = None

    @staticmethod
    def _ui_found(receive):
        """How PHASE's step 7 took the UI, from the registers it decided on."""
        if int(receive.candidate.value):
            return "edges"
        if int(receive.repeat_phase.value):
            return "kept"
        passed = int(receive.pass_map.value)
        if passed & 1 or passed >> (parameters.CLOCK_CODES - 1):
            low_end, high_end = int(receive.last_error.value) + 1, 64 - int(receive.first_error.value)
        else:
            low_end, high_end = 64 - int(receive.first_clean.value), int(receive.last_clean.value) + 1
        full = passed == (1 << parameters.CLOCK_CODES) - 1
        return "table" if full or max(low_end, high_end) <= UI_CODES_TABLE else "bound"

    def _crossing(self, previous, step):
        receive = self.dut.receive
        if previous == CROSSING_SETTLING and step == CROSSING_MEASURED:
            self.crossing["start_code"] = int(receive.start_code.value)
            self._pending = {"turn": int(receive.turn.value), "code": int(receive.code.value),
                             "downward": bool(int(receive.downward.value)),
                             "quadrature_code": int(receive.quadrature_code.value)}
        elif previous == CROSSING_MEASURED and step in (4, 7) and self._pending is not None:
            results = self._results()
            self.crossing["steps"].append({**self._pending,
                                           "ones": [self._ones(results, 2 * w) for w in range(WIRES)]})
            self._pending = None

    def _crossing_kept(self):
        """CROSSING's wires and mean, read once MODAL has started."""
        receive = self.dut.receive
        self.crossing["crossing_at"] = [int(receive.crossing_at[w].value) for w in range(WIRES)]
        below = int(receive.below.value)
        self.crossing["below"] = [(below >> w) & 1 for w in range(WIRES)]
        self.crossing["crossing_code"] = int(receive.crossing_code.value)

    def _modal(self, previous, step):
        receive = self.dut.receive
        if previous == 0 and step == 1:
            self._crossing_kept()
        elif previous == MODAL_SEARCH_ENDED and step == MODAL_CODE_SEARCHED:
            self._pending = {name: int(getattr(receive, name).value) for name in ("code", "group", "turn", "level")}
        elif previous == MODAL_CODE_SEARCHED and step in (9, 12) and self._pending is not None:
            setting = self._pending
            levels = self.levels["high" if setting["level"] else "low"]
            for pair in range(setting["group"], PAIRS, 2):
                for k in range(2):
                    slicer = 4 * pair + 2 * setting["turn"] + k
                    size = min(abs(2 * self._signed("flip_point", slicer) - self._signed("quiet_sum", slicer)),
                               DEVIATION_LIMIT)
                    levels[pair][setting["code"]] = max(levels[pair][setting["code"]], size)
            if setting["code"] == parameters.MODAL_CODES - 1:
                self.settings += 1
            self._pending = None
        elif previous == 12 and step == MODAL_SETTINGS_DONE:
            codes = parameters.MODAL_CODES
            values = [int(receive.deviation[k].value) for k in range(PAIRS * codes)]
            self.deviation = [values[p * codes:(p + 1) * codes] for p in range(PAIRS)]

    # -------------------------------------------------------------------------
    # Trace file
    # -------------------------------------------------------------------------

    def write(self, case, front, corner, reached, codes):
        receive = front.link.receive
        if self._scan is not None:
            # a scan that PHASE left for FAIL, kept for the reader of the trace
            self.phase.append({"repeat": None, "errors": self._scan, "unfinished": True})
            self._scan = None
        path = Path(os.environ.get("LENMODO_RESULT", "result.json")).with_name(TRACE_FILE.format(corner=corner))
        path.write_text(json.dumps({
            "case": case, "corner": corner, "dies": f"tests/cases/dies/{corner}.json", "seed": front.seed,
            "reached": reached, "codes": codes,
            "trim_step_mv": [1e3 * receive.trim_step_positive, 1e3 * receive.trim_step_negative],
            "offset": self.offset, "phase": self.phase, "crossing": self.crossing,
            "modal": {"settings": self.settings, "deviation": self.deviation, **self.levels}}, indent=1))
        return path


async def start(dut, seed=1):
    bench = Bench(dut, seed)
    cocotb.start_soon(bench.loop())
    return bench


# =============================================================================
# Cases
# =============================================================================

@cocotb.test()
async def bring_up_at_each_corner(dut):
    bench = await start(dut)
    for corner in ("tt", "ss", "ff"):
        front = silicon_front(link(corner), seed=11)
        trace = TrainingTrace(dut)
        watching = cocotb.start_soon(trace.watch())
        reached, codes = await bench.bring_up(corner, front)
        watching.cancel()
        trace_check(bench, corner, trace.write("bring_up_at_each_corner", front, corner, reached, codes))
        bench.notes.append({"corner": corner, **codes})
        bench.phase_check(corner, front, codes)
    finish(bench, "bring_up_at_each_corner")


@cocotb.test()
async def dies_at_opposite_corners(dut):
    bench = await start(dut)
    for transmit, receive in (("ss", "ff"), ("ff", "ss")):
        name = f"tx {transmit}, rx {receive}"
        front = silicon_front(link(transmit, receive), seed=12)
        _, codes = await bench.bring_up(name, front)
        bench.notes.append({"transmit": transmit, "receive": receive, **codes})
        bench.phase_check(name, front, codes)
        bench.crossing_check(name, front, codes)
    finish(bench, "dies_at_opposite_corners")


@cocotb.test()
async def eye_at_the_ends_of_the_range(dut):
    bench = await start(dut)
    plain = silicon_front(link("tt"), seed=13)
    for code in (2, 61):
        # the eye centre moved onto this code, the crossing with it
        shift = -plain.sampling_offset(code)
        front = silicon_front(link("tt"), seed=13, clock_shift=shift)
        name = f"eye centre at code {code}"
        _, codes = await bench.bring_up(name, front)
        bench.notes.append({"centre_code": code, "shift_ps": 1e12 * shift, **codes})
        bench.phase_check(name, front, codes)
        bench.crossing_check(name, front, codes)
    finish(bench, "eye_at_the_ends_of_the_range")


@cocotb.test()
async def reference_clocks_200_ppm_apart(dut):
    bench = await start(dut)
    front = silicon_front(link("tt"), seed=14)
    _, codes = await bench.bring_up("200 ppm", front, words=LONG_USER_TICKS)
    bench.notes.append({"ppm": float(dut.ppm.value), "user_ticks": LONG_USER_TICKS, **codes})
    bench.check("200 ppm: clocks apart", abs(float(dut.ppm.value) - 200) < 1e-6,
                f"receive reference {float(dut.ppm.value):.0f} ppm slow")
    finish(bench, "reference_clocks_200_ppm_apart")


@cocotb.test()
async def late_partner_reset_and_restart(dut):
    bench = await start(dut)
    front = silicon_front(link("tt"), seed=15)

    # transmit half released 104 us after the receive half
    dut.tx_reset_n.value = 0
    dut.rx_reset_n.value = 0
    await Timer(TICK * 16, "ns")
    bench.front = front
    dut.rx_reset_n.value = 1
    await Timer(TICK * LATE_TICKS, "ns")
    waiting = bench.status()
    absent = bool(int(dut.receive.ready_seen.value) == 0)
    bench.check("late partner: waits in LINK", waiting["state"] == "LINK" and absent,
                f"state {waiting['state']} after {LATE_TICKS * 4e-3:.0f} us, partner absent {absent}")
    dut.tx_reset_n.value = 1
    reached = await bench.settle()
    bench.check("late partner: READY", reached == "READY", bench.ended(reached))
    if reached == "READY":
        compared, wrong = await bench.user_words()
        bench.check("late partner: user words", compared > 0 and wrong == 0,
                    f"{compared} words compared, {wrong} wrong")

    # transmit half reset in READY
    trainings = int(dut.receive.trainings.value)
    dut.tx_reset_n.value = 0
    await Timer(TICK * 200, "ns")
    dut.tx_reset_n.value = 1
    reached = await bench.settle()
    again = int(dut.receive.trainings.value) - trainings
    bench.check("transmit reset in READY: retrained", reached == "READY" and again == 1,
                f"{bench.ended(reached)}, {again} new training")
    if reached == "READY":
        compared, wrong = await bench.user_words()
        bench.check("transmit reset in READY: user words", compared > 0 and wrong == 0,
                    f"{compared} words compared, {wrong} wrong")

    # word clocks lost during training, then a restart from FAIL by register
    await bench.write_register(0x00, 0b001)
    await bench.settle(leave=(STATES.index("PHASE"),))
    dut.word_clocks_enabled.value = 0
    reached = await bench.settle(leave=(FAIL,))
    status = bench.status()
    bench.check("word clocks lost: FAIL", reached == "FAIL",
                f"ended in {reached}, cause {status['cause']} in {status['fail_state']}")
    dut.word_clocks_enabled.value = 1
    await Timer(TICK * 100, "ns")
    await bench.write_register(0x00, 0b001)
    reached = await bench.settle()
    bench.check("restart from FAIL by register: READY", reached == "READY", bench.ended(reached))
    if reached == "READY":
        compared, wrong = await bench.user_words()
        bench.check("restart from FAIL by register: user words", compared > 0 and wrong == 0,
                    f"{compared} words compared, {wrong} wrong")
    finish(bench, "late_partner_reset_and_restart")


@cocotb.test()
async def calibration_out_of_reach(dut):
    bench = await start(dut)
    offsets = np.zeros(SLICERS)
    offsets[OFFSET_SLICER] = OFFSET_BEYOND
    front = silicon_front(link("tt"), seed=16, slicer_offsets=offsets)
    await bench.reset_both(front)
    reached = await bench.settle()
    status = bench.status()
    bench.check("slicer offset beyond the trim: FAIL with its cause",
                reached == "FAIL" and status["cause"] == "trim range" and status["fail_index"] == OFFSET_SLICER,
                f"ended in {reached}, cause {status['cause']} in {status['fail_state']}, "
                f"index {status['fail_index']} (slicer {OFFSET_SLICER} offset {1e3 * OFFSET_BEYOND:.0f} mV)")
    finish(bench, "calibration_out_of_reach")


@cocotb.test()
async def wire_stuck_low(dut):
    bench = await start(dut)
    front = silicon_front(link("tt"), seed=17, stuck_low=(STUCK_WIRE,))
    await bench.reset_both(front)
    reached = await bench.settle()
    status = bench.status()
    bench.check("wire stuck low: FAIL, dead wire",
                reached == "FAIL" and status["cause"] == "dead wire" and status["fail_index"] == STUCK_WIRE,
                f"ended in {reached}, cause {status['cause']} in {status['fail_state']}, "
                f"index {status['fail_index']} (wire {STUCK_WIRE} stuck)")

    # an aggressor whose crosstalk never reaches its victim
    front = silicon_front(link("tt"), seed=17, silent_pairs=(SILENT_PAIR,))
    await bench.reset_both(front)
    reached = await bench.settle()
    status = bench.status()
    bench.check("dead aggressor: FAIL in MODAL",
                reached == "FAIL" and status["cause"] == "dead wire" and status["fail_state"] == "MODAL"
                and status["fail_index"] == 2 * SILENT_PAIR,
                f"ended in {reached}, cause {status['cause']} in {status['fail_state']}, "
                f"index {status['fail_index']} (pair {SILENT_PAIR} silent, its first wire {2 * SILENT_PAIR})")
    finish(bench, "wire_stuck_low")


@cocotb.test()
async def levels_off_the_reference(dut):
    bench = await start(dut)
    for shift in (REFERENCE_SHIFT, -REFERENCE_SHIFT):
        front = silicon_front(link("tt"), seed=18, reference_shift=shift)
        name = f"reference {1e3 * shift:+.0f} mV"
        _, codes = await bench.bring_up(name, front)
        levels = front.levels()
        thresholds = front._slicer_thresholds(codes["trim"], False)
        worst = 0.0
        for s in range(SLICERS):
            side = (s // 2) % 2
            middle = (levels[(0, 0)][side] + levels[(1, 1)][side]) / 2
            worst = max(worst, abs(thresholds[s] - middle))
        step = max(front.link.receive.trim_step_positive, front.link.receive.trim_step_negative)
        bench.check(f"{name}: thresholds centred", worst <= CENTRE_LIMIT * step,
                    f"worst loaded threshold {1e3 * worst:.2f} mV from the mid of its wire's levels, "
                    f"limit {CENTRE_LIMIT} steps ({1e3 * CENTRE_LIMIT * step:.2f} mV)")
        bench.notes.append({"reference_shift_mv": 1e3 * shift, **codes})
    finish(bench, "levels_off_the_reference")


@cocotb.test()
async def modal_training_finds_least_fext(dut):
    bench = await start(dut)
    for corner in ("tt", "ss", "ff"):
        front = silicon_front(link(corner), seed=19)
        await bench.reset_both(front)
        reached = await bench.settle(leave=(STATES.index("PRBS"), FAIL))
        codes = bench.codes()
        least_check(bench, corner, front, reached, codes)
    finish(bench, "modal_training_finds_least_fext")


@cocotb.test()
async def four_restarts(dut):
    bench = await start(dut)
    front = silicon_front(link("tt"), seed=20)
    await bench.bring_up("first training", front)
    for restart in range(1, RESTARTS + 1):
        await bench.write_register(0x00, 0b001)
        reached = await bench.settle()
        bench.check(f"restart {restart}: READY", reached == "READY", bench.ended(reached))
        if reached == "READY":
            compared, wrong = await bench.user_words()
            bench.check(f"restart {restart}: user words", compared > 0 and wrong == 0,
                        f"{compared} words compared, {wrong} wrong")
        bench.notes.append({"restart": restart, **bench.codes()})
    finish(bench, "four_restarts")


@cocotb.test()
async def modal_training_with_same_sign_glitch(dut):
    bench = await start(dut)
    # the drawn driver's dip on both partner edges as well, at tt
    for corner, glitch in (("tt", SAME_SIGN_GLITCH), ("ss", SAME_SIGN_GLITCH), ("ff", SAME_SIGN_GLITCH),
                           ("tt", -SAME_SIGN_GLITCH)):
        front = silicon_front(link(corner), seed=21, same_sign_glitch=glitch)
        await bench.reset_both(front)
        reached = await bench.settle(leave=(STATES.index("PRBS"), FAIL))
        least_check(bench, f"{corner}, {1e3 * glitch:+.0f} mV same-sign glitch", front, reached, bench.codes())
    finish(bench, "modal_training_with_same_sign_glitch")


@cocotb.test()
async def transmit_word_clock_stopped(dut):
    bench = await start(dut)
    front = silicon_front(link("tt"), seed=22)
    await bench.bring_up("before the stop", front)

    # retrained by register with the TX word clock stopped, as a TX die whose clock never starts
    dut.tx_word_clock_enabled.value = 0
    await bench.write_register(0x00, 0b001)
    reached = await bench.settle()
    status = bench.status()
    bench.check("TX word clock stopped: FAIL for the sideband", reached == "FAIL" and status["cause"] == "sideband",
                bench.ended(reached))
    action, link_state = int(dut.transmit.action.value), int(dut.transmit.link.value)
    bench.check("TX word clock stopped: transmit half idle", action == 0 and link_state == 0,
                f"command step {action}, sideband step {link_state} (0 is idle)")

    dut.tx_word_clock_enabled.value = 1
    await Timer(TICK * 100, "ns")
    await bench.write_register(0x00, 0b001)
    reached = await bench.settle()
    bench.check("TX word clock started: READY", reached == "READY", bench.ended(reached))
    if reached == "READY":
        compared, wrong = await bench.user_words()
        bench.check("TX word clock started: user words", compared > 0 and wrong == 0,
                    f"{compared} words compared, {wrong} wrong")
    finish(bench, "transmit_word_clock_stopped")


@cocotb.test()
async def ready_monitor_after_user_words(dut):
    bench = await start(dut)
    front = silicon_front(link("tt"), seed=23)
    reached, _ = await bench.bring_up("READY", front, words=MONITOR_TICKS)
    status = decode_status(await read_register(dut, 0x01))
    errors = [await read_register(dut, 0x20 + w) & 0xFFFF for w in range(WIRES)]
    bench.check("monitor: READY and linked", status["state"] == "READY" and status["link_ready"],
                f"status register reads {status['state']}, link ready {status['link_ready']}")
    bench.check("monitor: every checker still locked", status["locked"] == (1 << WIRES) - 1,
                f"lock bits {status['locked']:08b} after {MONITOR_TICKS * TICK * 1e-3:.0f} us of user words")
    bench.check("monitor: no error counted on user words", reached == "READY" and not any(errors),
                f"error registers {errors}")
    bench.notes.append({"status": status, "errors": errors})
    finish(bench, "ready_monitor_after_user_words")


@cocotb.test()
async def wide_eye_without_errors(dut):
    bench = await start(dut)
    # the ideal front without slicer noise: at 8 mm the nearest codes sit 5 ps from a crossing about 10 ps
    # wide, where the noise's tail or the silicon front's jitter leaves an error at a code or two
    for shift in WIDE_EYE_SHIFTS:
        front = switched_front(link("tt", length=WIDE_EYE_LENGTH), seed=WIDE_EYE_SEED, noise=0.0, clock_shift=shift)
        name = f"tt, {WIDE_EYE_LENGTH} mm, clock {1e12 * shift:+.1f} ps"
        scans = []
        watching = cocotb.start_soon(in_phase_scans(dut, scans))
        reached, codes = await bench.bring_up(name, front,
                                              short=front.link.reference == front.link.receive.reference_short)
        watching.cancel()
        errors = [64 - bin(scan).count("1") for scan in scans]
        bench.check(f"{name}: in-phase scans clean", len(errors) == 2 and not any(errors),
                    f"{len(errors)} in-phase scans, codes with errors in each {errors}")
        bench.phase_check(name, front, codes)
        bench.notes.append({"length_mm": WIDE_EYE_LENGTH, "shift_ps": 1e12 * shift, "scan_errors": errors, **codes})
    finish(bench, "wide_eye_without_errors")


# =============================================================================
# Training for the transistor benches
# =============================================================================

@cocotb.test()
async def train(dut):
    """One bring-up on the link of a parameter file; the codes go to LENMODO_RESULT."""
    bench = await start(dut)
    transmit, receive = parameters.read(os.environ["LENMODO_PARAMETERS"])
    length = float(os.environ["LENMODO_LENGTH"])
    # the driver unit by unit, so that MODAL hears the drawn driver's own exchange
    front = switched_front(Link(transmit, receive, length), seed=int(os.environ.get("LENMODO_SEED", "1")),
                           impairments=Impairments(unit_driver=True))
    reached, codes = await bench.bring_up("training", front, short=front.link.reference
                                          == front.link.receive.reference_short)
    codes = bench.codes()
    bench.notes.append({"reached": reached, "status": bench.status(), **codes,
                        "sampling_offset_ps": 1e12 * front.sampling_offset(codes["in_phase"]),
                        "least_fext_code": front.least_fext_code()})
    bench.finish("train")


# =============================================================================
# Helpers of the cases
# =============================================================================

SAME_SIGN_GLITCH = 0.007       # V, the first drawn driver's
MONITOR_TICKS    = 20_000      # 80 us, past the 65 us in which user data saturated the counters
WIDE_EYE_LENGTH  = 8           # mm
WIDE_EYE_SEED    = 5
WIDE_EYE_SHIFTS  = (0.5e-12, -12e-12)   # s, two places of the crossing between codes
RUNT_SIGNAL      = "runt_edges"
PHASE_SCANNED    = 6           # rx_half's PHASE step that follows the one writing the last code


def decode_status(value):
    """Fields of the status register (address 0x01)."""
    value = int(value)
    if not 0 <= value < 1 << 26:
        raise ValueError(f"status register value {value:#x} is beyond its 26 bits")
    fields = {"state": value & 0xF, "cause": (value >> 4) & 0xF, "fail_state": (value >> 8) & 0xF}
    for name, names in (("state", STATES), ("cause", CAUSES), ("fail_state", STATES)):
        if fields[name] >= len(names):
            raise ValueError(f"status register {name} {fields[name]} is no known value")
    return {"state": STATES[fields["state"]], "cause": CAUSES[fields["cause"]],
            "fail_state": STATES[fields["fail_state"]], "fail_index": (value >> 12) & 0xF,
            "partner_absent": bool((value >> 16) & 1), "link_ready": bool((value >> 17) & 1),
            "locked": (value >> 18) & 0xFF}


async def read_register(dut, address):
    """One read on the register bus, as a host makes it."""
    await RisingEdge(dut.rx_reference_clock)
    dut.register_address.value = address
    await RisingEdge(dut.rx_reference_clock)
    value = dut.register_read_data.value
    if not value.is_resolvable:
        raise ValueError(f"register {address:#04x} reads {value}")
    return int(value)


async def in_phase_scans(dut, scans):
    """Each in-phase PHASE map as its scan ends."""
    receive = dut.receive
    while True:
        await receive.step.value_change
        if int(receive.state.value) == PHASE and int(receive.step.value) == PHASE_SCANNED:
            scans.append(int(receive.pass_map.value))


def least_check(bench, name, front, reached, codes):
    """Every pair trained within one code of the front's least FEXT."""
    trained = codes["modal"]
    best = [front.least_fext_code(pair) for pair in range(PAIRS)]
    table = front.fext_table(0)
    bench.check(f"{name}: least-FEXT code within one code",
                reached == "PRBS" and all(abs(code - least) <= 1 for code, least in zip(trained, best)),
                f"reached {reached}, trained {trained}, least FEXT at codes {best} (pair 0: "
                f"{1e3 * table[best[0]].max():.2f} mV against {1e3 * table[0].max():.2f} mV at code 0)")
    bench.notes.append({"case": name, "least_fext_codes": best, **codes})


def trace_check(bench, corner, path):
    """The training trace read back as the datasheet's plot reads it."""
    from lenmodo import plots

    try:
        plots.read_training_trace(path)
        bench.check(f"{corner}: training trace", True, f"{path.name} read back whole")
    except (OSError, ValueError) as error:
        bench.check(f"{corner}: training trace", False, str(error))


def finish(bench, case):
    """The case's own end checks, then the bench's."""
    try:
        runts = int(getattr(bench.dut, RUNT_SIGNAL).value)
        bench.check(f"{case}: no RX word-clock runt", runts == 0, f"{runts} runt edges counted by the bench")
    except (AttributeError, ValueError) as error:
        bench.check(f"{case}: no RX word-clock runt", False, f"the bench's {RUNT_SIGNAL} can't be read ({error})")
    bench.finish(case)
