# =============================================================================
# characterise.py -- block runs that set up the lane's codes
# =============================================================================

import numpy as np

from lenmodo import channel, measure, spice, waveform
from lenmodo.stimulus import clock_sources, reset_source

STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


# =============================================================================
# Pair DC levels, reference and VDRV current
# =============================================================================

SHORT_TAP_BELOW_MM = 15       # channels shorter than this use the reference's short tap


def short_tap(length):
    """True where rx_reference takes its tap at the 8 mm mid-level."""
    return length < SHORT_TAP_BELOW_MM


def dc_deck(corner, length):
    """Both drivers held static into the pads, terminations and the ladder."""
    pair = f"channel_pair_{length}mm"
    short = corner.vdd if short_tap(length) else 0.0
    return f"""lenmodo pair levels, {length} mm
{spice.includes(corner, channel=(pair,))}

Vdd      vdd     0       {{vdd}}
Vdrv     vdrv    0       {{vdrv}}
Va       a_s     0       dc 0
Vab      ab_s    0       dc {{vdd}}
Vb       b_s     0       dc 0
Vbb      bb_s    0       dc {{vdd}}
Ra       a_s     a       300
Rab      ab_s    ab      300
Rb       b_s     b       300
Rbb      bb_s    bb      300
Vcode    code    0       dc 0

X0       a ab b bb code code code code code near0 vdrv vdd 0  tx_driver
X1       b bb a ab code code code code code near1 vdrv vdd 0  tx_driver
Xpad0    near0 vdd 0       pad_esd
Xpad1    near1 vdd 0       pad_esd
Xterm0   near0 near1 0     pi_termination
Xpair    near0 near1 far0 far1 0 vss_rx {pair}
Xpad2    far0 vdd_rx vss_rx pad_esd
Xpad3    far1 vdd_rx vss_rx pad_esd
Xterm1   far0 far1 vss_rx  pi_termination

Vdd_rx   vdd_rx  vss_rx  {{vdd}}
Vdrv_rx  vdrv_rx vss_rx  {{vdrv}}
Vshort   short   vss_rx  dc {short}
Xref     vdrv_rx short vref vdd_rx vss_rx rx_reference

.control
set num_threads=1
{state_blocks(corner.vdd)}
.endc
.end
"""


def state_blocks(vdd):
    """One operating point for each pair state, printed as figures."""
    blocks = []
    for index, (a, b) in enumerate(STATES):
        blocks.append(f"""alter va dc = {vdd * a}
alter vab dc = {vdd * (1 - a)}
alter vb dc = {vdd * b}
alter vbb dc = {vdd * (1 - b)}
op
let far0_level = v(far0) - v(vss_rx)
let far1_level = v(far1) - v(vss_rx)
let reference = v(vref) - v(vss_rx)
let pair_current = -i(vdrv)
echo "far0_{index} = $&far0_level"
echo "far1_{index} = $&far1_level"
echo "vref_{index} = $&reference"
echo "ipair_{index} = $&pair_current"
destroy all""")
    return "\n".join(blocks)


def pair_levels(corner, length):
    """Far-end levels of each wire for the four pair states, and the pair's current.

    State index is 2a + b, where wire 0 carries a and wire 1 carries b.
    """
    found, _ = spice.run(dc_deck(corner, length), corner.folder, f"levels{length}")
    levels = {}
    for index, (a, b) in enumerate(STATES):
        far0, far1, vref, current = spice.need(
            found, f"far0_{index}", f"far1_{index}", f"vref_{index}", f"ipair_{index}")
        levels[(a, b)] = {"far": (far0, far1), "vref": vref, "current": current}

    low = [max(levels[state]["far"][wire] for state in STATES if state[wire] == 0) for wire in (0, 1)]
    high = [min(levels[state]["far"][wire] for state in STATES if state[wire] == 1) for wire in (0, 1)]
    for wire in (0, 1):
        if high[wire] <= low[wire]:
            raise RuntimeError(f"wire {wire}: no DC eye ({1e3 * low[wire]:.1f} mV low, "
                               f"{1e3 * high[wire]:.1f} mV high)")
    return {
        "low": low,
        "high": high,
        "mid": [(low[wire] + high[wire]) / 2 for wire in (0, 1)],
        "vref": levels[(0, 0)]["vref"],
        "short": short_tap(length),
        "states": levels,
    }


# =============================================================================
# Slicer trim at the data levels
# =============================================================================

def flip_deck(corner, level, edge, short=False):
    """Seven-step search for the largest trim code at which a level reads as a one.

    edge selects the slicer's clock: 'ck' rises at 0.15 ns, 'ckb' is the same
    edge seen through the other phase of the wire's clock pair.
    """
    return f"""lenmodo slicer flip code, level {level:.5f} V
{spice.includes(corner)}

Vdd   vdd  0 {{vdd}}
Vdrv  vdrv 0 {{vdrv}}
Vcks  cks  0 pulse({{vdd}} 0 0.1n 40p 40p 600p 2n)
Xckb  cks  0 0 vdd vdd ck sky130_fd_sc_hd__inv_2

Vin   ins  0 {level:.6f}
Rterm ins  inp 38
Xpad  inp  vdd 0 pad_esd
Vshort short 0 dc {corner.vdd if short else 0.0}
Xref  vdrv short vref vdd 0 rx_reference

V6 k6 0 0
V5 k5 0 0
V4 k4 0 0
V3 k3 0 0
V2 k2 0 0
V1 k1 0 0
V0 k0 0 0
Xdac  k6 k5 k4 k3 k2 k1 k0 trimp trimn vdd 0 rx_trim_dac
Xslc  inp vref ck trimp trimn q qb vdd 0 rx_slicer
Cw_q  q 0 5f

.control
set num_threads=1
set supply = {corner.vdd}

* Seven trials over u = code + 64, largest weight first. A trial that still
* reads a one keeps its weight, so u ends on the largest code that reads a one.
set u = 0
set weight = 64
repeat 7
  let trial = $u + $weight
  let code = trial - 64
  set trial_text = "$&trial"
  set code_text = "$&code"
  let magnitude = abs(code)
  let bit = $supply * (code lt 0)
  alter v6 dc = bit
{magnitude_bits()}
  tran 2p 1.0n
  let q_end = v(q)[length(v(q)) - 1]
  let qb_end = v(qb)[length(v(qb)) - 1]
  let one = (q_end gt 0.8 * $supply) * (qb_end lt 0.2 * $supply)
  let zero = (q_end lt 0.2 * $supply) * (qb_end gt 0.8 * $supply)
  if one + zero eq 0
    echo "Error: no clean decision at trim code $code_text"
    quit 1
  end
  if one eq 1
    set u = $trial_text
  end
  let half = $weight / 2
  set weight = "$&half"
  destroy all
end
let flip = $u - 64
echo "flip_code = $&flip"
.endc
.end
"""


def magnitude_bits():
    lines = []
    for position in range(5, -1, -1):
        lines += [f"  let bit = floor(magnitude / {2 ** position})",
                  f"  let magnitude = magnitude - {2 ** position} * bit",
                  f"  let bit = $supply * bit",
                  f"  alter v{position} dc = bit"]
    return "\n".join(lines)


TRIM_FULL_SCALE = 63


def flip_code(corner, level, name, short=False):
    found, _ = spice.run(flip_deck(corner, level, "ck", short), corner.folder, name)
    (code,) = spice.need(found, "flip_code")
    if abs(code) >= TRIM_FULL_SCALE:
        raise RuntimeError(f"{name}: trim search ended at full scale ({code:+.0f})")
    return int(code)


def trim_codes(corner, levels):
    """Each slicer's code: the mean of its flip codes at the low and high levels.

    The code is returned as the DAC's 7-bit word, sign in bit 6, with the
    largest flip code magnitude, which sets the reach left for slicer offset.
    """
    codes, report, reach = {}, [], 0
    for wire in (0, 1):
        for slicer in ("e", "o"):
            low = flip_code(corner, levels["low"][wire], f"trim_w{wire}{slicer}_low", levels["short"])
            high = flip_code(corner, levels["high"][wire], f"trim_w{wire}{slicer}_high", levels["short"])
            signed = int(round((low + high) / 2))
            codes[(wire, slicer)] = dac_word(signed)
            reach = max(reach, abs(low), abs(high))
            report.append(f"wire {wire} slicer {slicer}: flips at {low:+d} (low level) and "
                          f"{high:+d} (high level), code {signed:+d}")
    return codes, report, reach


def dac_word(signed):
    if not -63 <= signed <= 63:
        raise RuntimeError(f"trim code {signed} outside the DAC's range")
    return (64 if signed < 0 else 0) | abs(signed)


# =============================================================================
# Modal delay per code against the channel's modal skew
# =============================================================================

EDGES = (("x0.o0_g", "x0.e0_g", "rise"), ("x0.o0_g", "x0.e0_g", "fall"),
         ("x1.o1_g", "x1.e1_g", "fall"), ("x1.o1_g", "x1.e1_g", "rise"))


def modal_deck(corner):
    """Odd against even sub-driver gate crossings of the pair's drivers, every code.

    Wire 0's true path and wire 1's complement path are timed on both edges of a;
    a last run at code zero steps both bits and times the VDRV current's edge.
    """
    vdd = corner.vdd
    runs = []
    for code in range(32):
        lines = [f"alter vc{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(5)]
        lines.append("tran 2p 1.1n")
        for index, (odd, even, direction) in enumerate(EDGES):
            lines.append(f"meas tran odd{index} when v({odd})={vdd / 2} {direction}=1")
            lines.append(f"meas tran even{index} when v({even})={vdd / 2} {direction}=1")
            lines.append(f"let skew{index} = 1e12 * (odd{index} - even{index})")
            lines.append(f'echo "delay_{code}_{index} = $&skew{index}"')
        lines.append("destroy all")
        runs.append("\n".join(lines))

    stepped = "\n".join([
        *(f"alter vc{bit} dc = 0" for bit in range(5)),
        "alter vb pwl = [ 0 0 200p 0 240p {vdd} ]".replace("{vdd}", str(vdd)),
        "alter vbb pwl = [ 0 {vdd} 200p {vdd} 240p 0 ]".replace("{vdd}", str(vdd)),
        "tran 1p 1.1n",
        "meas tran i_low find i(vsense) at=150p",
        "meas tran i_high find i(vsense) at=700p",
        "let i_10 = i_low + 0.1 * (i_high - i_low)",
        "let i_90 = i_low + 0.9 * (i_high - i_low)",
        "meas tran t_10 when i(vsense)=i_10 rise=1",
        "meas tran t_90 when i(vsense)=i_90 rise=1",
        "let current_edge = t_90 - t_10",
        'echo "current_edge = $&current_edge"',
    ])

    return f"""lenmodo modal delay per code
{spice.includes(corner)}

Vdd      vdd     0       {{vdd}}
Vdrv     vdrv_s  0       {{vdrv}}
Vsense   vdrv_s  vdrv    0
Va       a_s     0       pwl(0 0 200p 0 240p {{vdd}} 700p {{vdd}} 740p 0)
Vab      ab_s    0       pwl(0 {{vdd}} 200p {{vdd}} 240p 0 700p 0 740p {{vdd}})
Vb       b_s     0       dc 0
Vbb      bb_s    0       dc {{vdd}}
Ra       a_s     a       300
Rab      ab_s    ab      300
Rb       b_s     b       300
Rbb      bb_s    bb      300
Vc4      c4_s    0       dc 0
Vc3      c3_s    0       dc 0
Vc2      c2_s    0       dc 0
Vc1      c1_s    0       dc 0
Vc0      c0_s    0       dc 0
Rc4      c4_s    code4   1k
Rc3      c3_s    code3   1k
Rc2      c2_s    code2   1k
Rc1      c1_s    code1   1k
Rc0      c0_s    code0   1k

X0       a ab b bb code4 code3 code2 code1 code0 near0 vdrv vdd 0  tx_driver
X1       b bb a ab code4 code3 code2 code1 code0 near1 vdrv vdd 0  tx_driver
Xpad0    near0 vdd 0       pad_esd
Xpad1    near1 vdd 0       pad_esd
Xterm0   near0 near1 0     pi_termination
Xterm1   near0 near1 0     pi_termination

.control
set num_threads=1
option klu
{chr(10).join(runs)}
{stepped}
.endc
.end
"""


def modal_code(corner, length):
    """The code whose odd-mode launch delay best matches the channel's modal skew."""
    found, _ = spice.run(modal_deck(corner), corner.folder, "modal")
    delays = np.array([[spice.need(found, f"delay_{code}_{index}")[0] for index in range(4)]
                       for code in range(32)]).mean(axis=1)
    if np.any(np.diff(delays) <= 0):
        raise RuntimeError("the driver's modal delay is not monotonic over the codes")
    (edge,) = spice.need(found, "current_edge")
    if not 0 < edge < 200e-12:
        raise RuntimeError(f"driver current edge of {edge:.3g} s is not credible")

    skew = 1e12 * float(np.squeeze(channel.modal_skew(channel.coupled_pair(), length * 1e-3)))
    delay = delays - delays[0]
    code = int(np.argmin(np.abs(delay - skew)))
    report = (f"modal code {code} from the driver's delay per code ({delay[code]:.2f} ps at "
              f"code {code}, {delay[-1] / 31:.2f} ps a step on average) against the channel's "
              f"modal skew of {skew:.2f} ps at {length} mm")
    return code, edge, report


# =============================================================================
# Transmit word clock after reset
# =============================================================================

def word_clock_deck(corner, reset_end, stop):
    lines = [f"lenmodo transmit word clock after reset",
             spice.includes(corner, ("tx_serializer",)),
             "Vdd vdd 0 {vdd}", "Vdd_bench vdd_bench 0 {vdd}"]
    lines += clock_sources(corner.vdd)
    lines += reset_source("rst", "rst", reset_end, corner.vdd)
    lines += ["Xdelay ckq ckqb ckd ckdb vdd 0 tx_clock_delay",
              "Xdiv ckd ckdb rst ck500 ck500b ck250 ck250b vdd 0 tx_clock_divider",
              "Xser0 0 0 0 0 0 0 0 0 ckd ckdb ck500 ck500b ck250 ck250b q0 q0b vdd 0 tx_serializer",
              "Xser1 0 0 0 0 0 0 0 0 ckd ckdb ck500 ck500b ck250 ck250b q1 q1b vdd 0 tx_serializer",
              "Cw_q0 q0 0 17f", "Cw_q0b q0b 0 17f", "Cw_q1 q1 0 17f", "Cw_q1b q1b 0 17f",
              ".control", "set num_threads=1", "option klu",
              f"tran 10p {stop:.3e}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata word_clock.txt v(ck250)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def word_clock_edges(corner, reset_end, first, count, period=4e-9):
    """Rising edges of the transmit word clock from the first one at or after first."""
    stop = first + 2 * period + 1e-9
    spice.run(word_clock_deck(corner, reset_end, stop), corner.folder, "word_clock")
    data = waveform.read_wrdata(corner.folder / "word_clock.txt", ["v(ck250)"])
    rising, _ = measure.crossings(data["time"], data["v(ck250)"], corner.vdd / 2)
    rising = rising[rising > reset_end]
    if rising.size < 2 or np.any(np.abs(np.diff(rising) - period) > 50e-12):
        raise RuntimeError(f"transmit word clock does not run at {period * 1e9:.0f} ns after reset")
    start = rising[rising >= first - 50e-12][0]
    return start + period * np.arange(count)
