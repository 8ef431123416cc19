"""The Vupe transistor lane: PRBS7 at 2 Gb/s from d0/d1 through pads and 15 mm of package trace into
both slicers, at one corner, in ngspice.

Usage:   python3 -m vupe.lane                 (as signoff's command bench `lane`: reads SIGNOFF_HEADER,
                                               SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER)
Purpose: at one corner, in this order (everything below is simulated for these netlists by this bench, in
         its own folder; it reads nothing that another bench wrote):
         1. the model's block runs and the statistical eye (vupe/blocks.py's run_model, as the bench
            `model` runs them for itself): the code search's pulse-width code with the widest opening at
            1e-12 (the register setting), PW's reset code 8 simulated as well (the lane sends at it until
            PW is written, and the training's stimulus takes its eye);
         2. the real training logic (vupe_link in Icarus, vupe/train.py) trains lane 0 on this corner's
            model, its slicers' untrimmed offsets the block runs' (offset_cal_v of a version 2 parameter file,
            offset_v of a version 1 file: training_offsets), and gives the deskew and
            trim codes it found;
         3. the whole transistor deck on those codes, in LANE_PARTS decks side by side, each a stretch of the
            same PRBS7 streams (simulate_parts): both slicers' decisions against the bits sent after one
            latency alignment, and the figures of blocks.md (bench `lane`) of all the parts together
            (combine_parts): errors, bits, eye_width_ui, eye_height_mv, energy_pj_per_bit;
         4. eye_width_error_pct: the model's eye width of the same victim and neighbour bits (jitter and
            noise off, the same pulse-width code, the neighbours pulse-width shaped at it and at the same
            lags as the deck's, over the same span of bits) against the transistors',
            |model - transistor| / transistor in %;
         5. at tt, the corner of the logic rows, the 16-lane logic bench (tests/logic/logic_bench.py:
            vupe_link in Icarus around this run's own parameter file, a process of its own started before
            the transistor deck and waited for after it; no core is set aside for it): logic_failures, logic_lanes_up, logic_bad_lane_down,
            logic_train_time_us. No bench reads a model file another run made.

The deck (every block of the data path and of the forwarded-clock path is a transistor subcircuit):
  - supplies: vddl (the data lane: vupe_tx and vupe_rx, measured for energy), vddc (the clock lane:
    its vupe_tx and vupe_fcrx, and the slice's vupe_pwdll through the 0 V source vidll, whose current is the
    loop's share, printed as pwdll_power_uw), vddb (bench drivers and neighbours);
  - the transmitters' bias: one vupe_pwdll on ck/ckb biasing both vupe_tx (tx_bias), started (.ic) from the
    last instant of this bench process's lock deck (LoopLock: the loop with both generators on its bias, run
    once before the block runs' decks that hold a vupe_tx), at every state node of the loop and of each
    lane's generator, the loop closed; how far vbn moves over the deck is printed (vbn_drift_mv);
  - the 1 GHz half-rate clock: two complementary pulse sources with 40 ps edges, each through a chain
    of kit inverters (sg13g2_inv_4 -> sg13g2_inv_16), which is the source impedance ck/ckb see;
  - d0/d1: the PRBS7 split into even (d0) and odd (d1) bits, PWL edges of 40 ps launched 100 ps after
    the clock source rises, each through a kit buffer (sg13g2_buf_4), as the 8:1 serialiser would;
  - the data lane: vupe_tx -> channel_15mm (victim line) -> vupe_rx, the codes pins tied by kit tie cells;
  - two neighbours: PRBS7 with other seeds through kit buffers and vupe_txdrv into the two neighbour
    lines, ending in vupe_pad: they are bench sources, not IP. They carry the lane's pulse-width shaping
    at its code (each bit for pw_s of the block runs' file at that code, then its complement: pwl_shaped),
    and each is at the model's worst lag for that code within the slice's lane-to-lane skew of +-0.25 UI
    about the nominal NEIGHBOUR_LAG_S (model.StatEye's search), as the model's figure has them;
  - the forwarded clock: a vupe_tx with d0 tied high and d1 low (1010), on its own pulse-width code FC_PW
    (vupe_link's FC_PW register at its reset; the data lane is on PW) -> its own channel_15mm (its
    neighbour lines held low by vupe_txdrv) -> vupe_fcrx -> ckin of vupe_rx;
  - the slicers' outputs loaded by the deserialiser's first flops, a kit sg13g2_dfrbpq_1 each, clocked by
    the lane's own cke (even) and cko (odd) on their next rising edge, on the bench supply vddb (the
    deserialiser is the next stage, not the data lane: its 0.05 mA stays out of the energy); cal tied
    low (mission mode);
  - static pins (codes, cal, the clock lane's 1 and 0, the flops' reset) from kit tie cells, one a pin (Ties).
Cost (the deck is the bench's longest single run): ngspice with KLU as its linear solver (SOLVER): the same
time points and waveforms to 0.2 uV, 15 % less CPU time (scratch runs at tt); the log gives the deck's CPU time, time
points and Newton iterations (docs/failures/model-block-runs.md: the runs and their costs). The transmitters'
clock, the vupe_tx instance lines and their bias block are written in one place each (clock_sources, tx_line,
tx_bias), which the block runs share; so is the loop's lock deck (write_lock_deck, read_lock, LoopLock), one
a bench process and corner, whose state the block runs' decks and the lane deck start from.
"""

from __future__ import annotations

import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

from vupe import measure, prbs, timing

UI = 500e-12                 # unit interval, s (2 Gb/s)
T_CK = 2 * UI                # half-rate clock period, s (1 GHz)
T_EDGE = 40e-12              # 10-90 % edge of the bench's pulse and PWL sources, s
T_LAUNCH = 100e-12           # d0/d1 launch after the clock source's rising edge, s
T_CK0 = 200e-12              # first rising edge of the clock source, s
T_SETTLE = 6e-9              # decisions before this are not compared (line and clock path settling), s
# The deserialiser's first flops (kit sg13g2_dfrbpq_1, one a slicer) take each slicer's q on the NEXT
# rising edge of that slicer's own clock (cke for the even slicer, cko for the odd one), one period after
# the decision; the lane reads the flops' Q half a period after that capture.
T_READ = 1.5 * T_CK          # a decision is read from its flop this long after its slicer's clock edge, s
# The flop's setup and hold for the read margins, from the kit's Liberty tables of sg13g2_dfrbpq_1 (pin D,
# setup_rising / hold_rising between the 18.6 ps and 516 ps transitions of D and CLK): at 100 ps edges the
# setup is 0.23 ns in the slow Liberty (1.08 V, 125 C), 0.14 ns typical, 0.10 ns fast, rounded up here;
# the hold is at most 0.095 ns slow, 0.070 typical, 0.057 fast anywhere up to 516 ps transitions.
T_SETUP = {"tt": 0.20e-9, "slow": 0.30e-9, "fast": 0.15e-9, "slow_cold": 0.30e-9}   # slow_cold (ss, 1.14 V,
T_HOLD = {"tt": 0.07e-9, "slow": 0.10e-9, "fast": 0.06e-9, "slow_cold": 0.10e-9}     # -20 C): the slow Liberty's

ROOT = pathlib.Path(__file__).resolve().parents[1]
# The forwarded clock's transmitter's pulse-width code: vupe_link's register FC_PW at its reset value
# (FcPwReset), which nothing moves; the data lanes' code is PW, chosen from the statistical eye.
FC_PW = 8
AGGRESSOR_SEEDS = (0x2D, 0x5A)   # the neighbours' PRBS7 seeds: other phases of the same sequence
VICTIM_SEED = 0x7F
# The linear solver of the lane deck: KLU (the same equations as ngspice's default solver; block runs and lane)
SOLVER = ".options klu"
# Newton and truncation tolerance of the lock deck, the lane deck and the block runs' pulse, fclane, clkcal,
# crosstalk and deskew decks: reltol 2e-3 (ngspice's default 1e-3), as bench pwgen's. A 20 ns copy of the lock
# deck at tt took 10 % fewer Newton iterations (9765 against 10862) and 12 % fewer time points; a pulse deck at
# tt (code 0) 15 % fewer iterations (18009 against 21123), its records within 10 mV of the default's (1.3 % of
# their 760 mV peaks; edges moved by at most 3 ps, 0.4 ps in the median), its checks' margins kept (last UI
# 0.14 % of the peak against 0.20 %). Scratch runs on the decks of the CI run of cc72ebb, 2026-12-24. The
# slicer, aperture and front-end decks, whose bisections resolve 0.1 mV and 1 ps, keep the default.
TRAN_OPTIONS = ".options reltol=2e-3"
LEVELS = ["spice/vupe_tx.spice", "spice/vupe_rx.spice", "spice/vupe_fcrx.spice", "bench/channel.spice"]


CODE_LIMITS = {"pw": 15, "deskew": 63, "trim_even": 31, "trim_odd": 31}


def check_codes(codes: dict) -> dict:
    """The four codes of the lane deck as ints, each within its range; ValueError otherwise."""
    missing = [k for k in CODE_LIMITS if k not in codes]
    if missing:
        raise ValueError(f"codes missing: {missing}")
    out = {k: int(codes[k]) for k in CODE_LIMITS}
    for k, v in out.items():
        if not 0 <= v <= CODE_LIMITS[k] or v != codes[k]:
            raise ValueError(f"code {k} = {codes[k]!r} is not an integer in 0..{CODE_LIMITS[k]}")
    return out


def code_ties(prefix: str, code: int, width: int, supply: str, tag: str) -> list[str]:
    """Kit tie cells driving the pins prefix0..prefix{width-1} with the binary code (bit 0 first), one cell a
    pin (the slicer bench's and others' form; the lane and the block runs take Ties)."""
    lines = []
    for b in range(width):
        cell = "sg13g2_tiehi" if (code >> b) & 1 else "sg13g2_tielo"
        lines.append(f"xtie_{tag}{b} {prefix}{b} {supply} 0 {cell}")
    return lines


class Ties:
    """Static pins of a deck from kit tie cells, one cell a pin, as each bit of a register drives its own pin;
    the one place a deck writes them (the lane, the block runs' fclane). One cell of each kind a supply for
    all of the lane's pins (6 in place of 29, 92 MOS fewer) coupled the pins through the shared nets: the
    code pins are gates of switches on swinging nodes (the pulse-width bank, the deskew line, the trim
    lines), and the lane's waveforms moved by up to 24 mV at the slicer input and 80 mV at the pad (about a
    ps of edge) against one cell a pin, its eye by 1 % (scratch runs at tt, 60 and 290 bits): not kept.
    net(value, supply) gives a pin its net and cell, code(...) the nets of a code's pins, lines() the cells."""

    def __init__(self, tag: str = "tie"):
        self.tag = tag
        self.cells: list[tuple[str, int, str]] = []

    def net(self, value: int, supply: str) -> str:
        if value not in (0, 1):
            raise ValueError(f"tie value {value!r} is not 0 or 1")
        name = f"{self.tag}{len(self.cells)}{'hi' if value else 'lo'}"
        self.cells.append((name, int(value), supply))
        return name

    def code(self, code: int, width: int, supply: str) -> list[str]:
        """The nets of pins 0..width-1 carrying the binary code (bit 0 first), a cell each."""
        if not 0 <= int(code) < 2 ** width:
            raise ValueError(f"code {code!r} does not fit {width} bits")
        return [self.net((int(code) >> b) & 1, supply) for b in range(width)]

    def lines(self) -> list[str]:
        return [f"x{net} {net} {supply} 0 {'sg13g2_tiehi' if value else 'sg13g2_tielo'}"
                for net, value, supply in self.cells]


TX_PINS = ["d0", "d1", "ck", "ckb", "pw0", "pw1", "pw2", "pw3", "pad", "vdd", "vss"]
LOOP = "xpwdll"              # the vupe_pwdll instance of every deck that holds a vupe_tx (tx_bias)
DLL_SUPPLY = "vddc_dll"      # the lane deck's loop supply pin: vddc, the clock lane's, through the 0 V source vidll


def level_ports(name: str, levels: list[str] = None) -> list[str]:
    """The ports of the level `name` (its .subckt line in the level file of that name)."""
    for f in levels or LEVELS:
        p = pathlib.Path(f) if pathlib.Path(f).is_absolute() else ROOT / f
        if p.name == f"{name}.spice":
            m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", p.read_text(), re.M | re.I)
            if not m:
                raise ValueError(f"{p}: no .subckt {name}")
            return m.group(1).split()
    raise ValueError(f"no level {name} among {levels or LEVELS}")


def tx_bias(supply: str, ck: str = "ck", ckb: str = "ckb", levels: list[str] = None, ic: dict = None,
            gen: dict = None, power_up: bool = False):
    """The transmitters' bias block of a deck, the one place it is written: (nets for tx_line, lines). A vupe_tx
    without bias pins: ({}, []). With vbn vbp after pw3 (blocks.md: one vupe_pwdll a slice, on the transmit
    clock, biasing every vupe_tx), one vupe_pwdll (instance LOOP) on ck/ckb with its supply pin on `supply`, and
    a .ic of the loop's state ic: {"vbn": V, "vbp": V, NODE: V, ...}, vbn and vbp the deck's bias nets, every
    other key a node of the loop (v(LOOP.NODE)); gen {INST: {NODE: V}}: a .ic of every node of the generator of
    the deck's vupe_tx instance INST as well (tx_state). A long deck takes both from the lock deck (lock_ic on
    LoopLock.state: vbn, vbp and every state node of the loop, and the generator of the same lane, at the lock
    run's last instant; the loop stays closed, so the deck shows it stays locked). Without vbn in ic it fails:
    no long deck waits for the loop to lock. power_up (the lock deck, write_lock_deck): no .ic at all, the loop
    starts from the deck's operating point as the chip starts it (its start circuit holds it until the clock
    runs); an ic or gen with it fails."""
    ports = level_ports("vupe_tx", levels)
    if ports == TX_PINS:
        return {}, []
    if ports != TX_PINS[:8] + ["vbn", "vbp"] + TX_PINS[8:]:
        raise ValueError(f"vupe_tx has the ports {ports}: tx_bias knows {TX_PINS} and that with vbn vbp after pw3")
    loop_line = f"{LOOP} {ck} {ckb} vbn vbp {supply} 0 vupe_pwdll"
    if power_up:
        if ic or gen:
            raise ValueError("the lock deck starts the loop from its operating point: no .ic of the loop or the generators")
        return {"vbn": "vbn", "vbp": "vbp"}, [loop_line]
    if not ic or "vbn" not in ic:
        raise ValueError("vupe_tx takes vbn vbp from vupe_pwdll: a long deck needs the loop's lock deck first "
                         "(tx_bias ic = lock_ic(LoopLock.state()), vbn, vbp and the loop's nodes at its last instant)")
    bad = {k: v for k, v in ic.items() if isinstance(v, bool) or not isinstance(v, (int, float)) or not np.isfinite(v)}
    if bad:
        raise ValueError(f"the loop's start state has values that are not numbers: {bad}")
    terms = [f"v({k})={ic[k]:.6f}" for k in ("vbn", "vbp") if k in ic] + \
        [f"v({LOOP}.{k})={v:.6f}" for k, v in ic.items() if k not in ("vbn", "vbp")]
    ic_lines = [".ic " + " ".join(terms[:6])] + ["+ " + " ".join(terms[i:i + 6]) for i in range(6, len(terms), 6)]
    for inst, state in (gen or {}).items():
        ic_lines += tx_state(inst, state, levels)
    return {"vbn": "vbn", "vbp": "vbp"}, [loop_line, *ic_lines]


def lock_ic(lock: dict, insts: list[str]) -> dict:
    """tx_bias's ic and gen from the lock deck's state (LoopLock.state: dict(loop, generators)) for a deck whose
    vupe_tx instances are insts, each a lane of the lock deck (LOCK_TX: xtxd the data lane's, xtxc the forwarded
    clock's); the generators' state only where GENERATOR_IC. {} without a lock (tx_bias then refuses a vupe_tx
    that takes vbn vbp)."""
    if lock is None:
        return {}
    unknown = sorted(set(insts) - set(LOCK_TX))
    if unknown:
        raise ValueError(f"vupe_tx instances {unknown} are no lane of the lock deck ({LOCK_TX})")
    gen = {i: lock["generators"][i] for i in insts} if GENERATOR_IC else None
    return dict(ic=lock["loop"], gen=gen)


def tx_has_bias(levels: list[str] = None) -> bool:
    """Whether the level vupe_tx takes vbn vbp (so that a deck that holds it needs the loop and its lock)."""
    return "vbn" in level_ports("vupe_tx", levels)


def tx_line(name: str, nets: dict, bias: dict, levels: list[str] = None) -> str:
    """The one place a vupe_tx instance is written (the lane's two, the block runs' fclane and pulse decks):
    each port of the level's .subckt line by name from nets (d0 d1 ck ckb pw0..pw3 pad vdd, vss = 0) and
    bias (tx_bias: vbn vbp once vupe_tx has them); a port neither gives fails."""
    have = dict(nets, vss=nets.get("vss", "0"), **bias)
    ports = level_ports("vupe_tx", levels)
    missing = [p for p in ports if p not in have]
    if missing:
        raise ValueError(f"vupe_tx instance {name}: no net for its ports {missing}")
    return f"{name} {' '.join(have[p] for p in ports)} vupe_tx"


def clock_sources(vdd: float) -> list[str]:
    """The transmitters' 1 GHz half-rate clock, ck and ckb on the bench supply vddb, the one place it is written
    (the lane and the block runs' decks): two complementary pulse sources of T_EDGE edges from T_CK0, each
    through kit inverters (sg13g2_inv_4 -> sg13g2_inv_16), which are the source impedance ck/ckb see."""
    return [f"vck ckraw 0 pulse(0 {vdd} {T_CK0:.4e} {T_EDGE:.3e} {T_EDGE:.3e} {UI - T_EDGE:.4e} {T_CK:.4e})",
            f"vckb ckbraw 0 pulse({vdd} 0 {T_CK0:.4e} {T_EDGE:.3e} {T_EDGE:.3e} {UI - T_EDGE:.4e} {T_CK:.4e})",
            "xckd1 ck1 ckraw vddb 0 sg13g2_inv_4", "xckd2 ck ck1 vddb 0 sg13g2_inv_16",
            "xckbd1 ckb1 ckbraw vddb 0 sg13g2_inv_4", "xckbd2 ckb ckb1 vddb 0 sg13g2_inv_16"]


def pwl(name: str, node: str, levels: np.ndarray, t_first: float, period: float, vdd: float) -> str:
    """A PWL voltage source holding levels[n] from t_first + n*period, with T_EDGE edges."""
    pts = [(0.0, levels[0] * vdd)]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            t = t_first + n * period
            pts.append((t, levels[n - 1] * vdd))
            pts.append((t + T_EDGE, levels[n] * vdd))
    body = " ".join(f"{t:.7e} {v:.4f}" for t, v in pts)
    return f"{name} {node} 0 pwl({body})"


def pwl_shaped(name: str, node: str, bits: np.ndarray, t_first: float, pw: float, vdd: float) -> str:
    """A PWL voltage source with the pulse-width shaping of vupe_pwgen: bit n from t_first + n UI for pw,
    then its complement until the UI ends (an edge at pw in every UI, and one at the UI's start where the
    bit repeats the one before it), T_EDGE edges, each edge's crossing of vdd/2 T_EDGE/2 after its start.
    pw = UI is the NRZ source of pwl()."""
    b = np.asarray(bits, dtype=int)
    if abs(pw - UI) < 1e-15:
        return pwl(name, node, b, t_first, UI, vdd)
    if not T_EDGE < pw < UI - T_EDGE:
        raise ValueError(f"pulse width {pw!r} s: the shaped source needs more than {T_EDGE:.1e} and less than "
                         f"{UI - T_EDGE:.3e} s (an edge's length from each UI boundary, so that its PWL times rise)")
    level = int(b[0])
    pts = [(0.0, level * vdd)]
    for n, bit in enumerate(b):
        t = t_first + n * UI
        for t_edge, new in ((t, int(bit)), (t + pw, 1 - int(bit))):
            if new != level:
                pts += [(t_edge, level * vdd), (t_edge + T_EDGE, new * vdd)]
                level = new
    body = " ".join(f"{t:.7e} {v:.4f}" for t, v in pts)
    return f"{name} {node} 0 pwl({body})"


# ---------------------------------------------------------------------------------------------------
# The loop's lock deck. vupe_pwdll takes tens of ns to lock (bench pwdll: within 2 % of the period 50 to 85 ns
# after the clock starts, from a settled supply or a supply ramp), so no long deck waits for it: each bench
# process runs one lock deck of the loop a corner (LoopLock), and every deck of that process that holds a
# vupe_tx starts from the lock deck's last instant (tx_bias: a .ic of vbn, vbp and every state node of the
# loop), the loop closed. Both decks are the same bench's runs.
#
# The lock deck: the loop with the load of both of the slice's generators, as the lane has them (the data
# lane's vupe_tx sending the lane's PRBS7 on PW's reset code PW_RESET, at which the lane sends from power-up,
# and the forwarded clock's vupe_tx sending 1010 on FC_PW; each pad on LOCK_PAD_C, the kit's cparasitic, for the
# trace it drives, as bench pwgen loads its pads; static pins from kit tie cells), the loop on the clock lane's
# supply vddc, the transmit clock of clock_sources. No deck takes a driver's, pad's or trace's state from it
# (only the loop's and the generators'), and the pads load nothing of the loop or the generators but through
# the drivers' inputs: the channels, their far pads and the neighbour lines' drivers, there before, cost a
# quarter of its time (a 20 ns copy at tt: 104 against 140 CPU s, 10.9 against 11.7 thousand Newton
# iterations, scratch runs of 2026-12-24 on the CI run of cc72ebb's lock deck). It starts as the chip
# does: no .ic (tx_bias power_up), the operating point of the settled supply with the clock held low until
# T_CK0, where the loop's start circuit holds vbn at its preset and the detector cleared until the clock has
# run about ten periods. The lock deck must end locked (read_lock): vbn's mean over each clock period within
# LOCK_BAND_V of its mean over the last LOCK_AVG_S from LOCK_AVG_S before its end on, and that mean within
# LOCK_CREEP_V of the one over the LOCK_AVG_S before; else the bench stops.
# Its length is a whole number of clock periods, so its last instant has the clock phase of t = 0 of every
# deck (the same clock_sources): a long deck continues the lock run's cycle. The deck also writes every node
# of both generators (generator_nodes), which a long deck's .ic takes where GENERATOR_IC says so.
LOCK_T_S = {"tt": 100 * T_CK, "fast": 80 * T_CK, "slow": 200 * T_CK,   # the lock deck's length, s, by corner
            "slow_cold": 200 * T_CK}  # (slow_cold: the project's corner ss, 1.14 V, -20 C; slow's length),
                              # on the loop of round 13b (its capacitor 0.75 pF): bench pwgen's lock run relocked at
                              # 68 / 115 / 41 ns at tt / slow / fast with creeps of -0.20 / -0.23 / -0.004 mV at 100 /
                              # 180 / 80 ns, and the lane's lock deck at fast relocked at 42 ns (runs f-* and
                              # h2-lane-fast of runs/pwgen-r13-20261224). Slow's length is set by the pulse deck of
                              # code 15, whose short complements sit where the driver's swing moves with their width:
                              # a lock deck that left vbn settling by 0.05 mV a ns (creep -0.58 mV, round 12c) took an
                              # isolated one's record at rxin 1.6 % of its peak off over its last UI
                              # (docs/failures/lane-slow-code15-short-complement.md)
LOCK_AVG_S = 10 * T_CK        # the end stretch over which vbn is averaged, and the stretch before it, s
LOCK_BAND_V = 2.5e-3          # relock: vbn's mean over each period within this of its final mean from then on
LOCK_CREEP_V = 1e-3           # the last mean against the one before (round 12c's loop at slow: -0.99 mV at 160 ns, -0.36 at 200)
LOCK_TMAX = 10e-12            # the lock deck's largest step, s (the lane's; bench/pwgen.sp's lock run's)
LOCK_PAD_C = "1p"             # each transmitter pad's load in the lock deck (bench/pwgen.sp's cpad)


def _joined(text: str) -> str:
    """A netlist's text with its continuation lines (+) joined to the lines they continue."""
    return re.sub(r"\n[ \t]*\+", " ", text)


def subckt_nets(text: str, name: str) -> tuple[list[str], list[str]]:
    """(ports, internal nets) of the .subckt `name` in a netlist's text: the internal nets are every net of its
    instance lines (X: the tokens between the name and the cell; M: four; R, C, L, D, V, I: two) that is not a
    port or ground, in the order they first appear, lower case (as ngspice names them). ValueError when the
    subcircuit is not there or a line is not an element this reads."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", _joined(text), re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {name}")
    ports = [x.lower() for x in m.group(1).split() if "=" not in x]
    nets: list[str] = []
    for line in m.group(2).splitlines():
        toks = line.split()
        if not toks or toks[0].startswith(("*", ".", "$")):
            continue
        plain = [x.lower() for x in toks if "=" not in x and not x.startswith("{")]
        kind = plain[0][0]
        if kind == "x":
            here = plain[1:-1]
        elif kind == "m":
            here = plain[1:5]
        elif kind in "rcldvi":
            here = plain[1:3]
        else:
            raise ValueError(f".subckt {name}: the line {line.strip()!r} is not an element this reads")
        for n in here:
            if n not in ports and n not in ("0", "gnd") and n not in nets:
                nets.append(n)
    return ports, nets


def loop_nodes(netlist: str) -> list[str]:
    """The state nodes of vupe_pwdll other than vbn and vbp: every internal net of its .subckt in the netlist
    file that the deck includes (signoff's $SIGNOFF_NETLIST), which a long deck's .ic sets. ValueError when the
    loop's ports are not `ck ckb vbn vbp vdd vss`."""
    ports, nets = subckt_nets(pathlib.Path(netlist).read_text(), "vupe_pwdll")
    if ports != ["ck", "ckb", "vbn", "vbp", "vdd", "vss"]:
        raise ValueError(f"{netlist}: vupe_pwdll has the ports {ports}, not ck ckb vbn vbp vdd vss")
    return nets


def lock_time(corner: str) -> float:
    """The lock deck's length at the corner, s (LOCK_T_S)."""
    if corner not in LOCK_T_S:
        raise ValueError(f"no lock deck length for the corner {corner!r} (LOCK_T_S has {sorted(LOCK_T_S)})")
    return LOCK_T_S[corner]


def generator_nodes(netlist: str) -> list[str]:
    """Every internal net of vupe_pwgen in the netlist file the deck includes (its state, a long deck's .ic)."""
    ports, nets = subckt_nets(pathlib.Path(netlist).read_text(), "vupe_pwgen")
    if not {"vbn", "vbp", "out"} <= set(ports):
        raise ValueError(f"{netlist}: vupe_pwgen has the ports {ports}, without vbn vbp out")
    return nets


def tx_generator(levels: list[str] = None) -> str:
    """The vupe_pwgen instance's name inside the level vupe_tx (xpw)."""
    for f in levels or LEVELS:
        p = pathlib.Path(f) if pathlib.Path(f).is_absolute() else ROOT / f
        if p.name == "vupe_tx.spice":
            found = [ln.split()[0] for ln in _joined(p.read_text()).splitlines()
                     if ln.split()[:1] and ln.split()[0].lower().startswith("x") and ln.split()[-1].lower() == "vupe_pwgen"]
            if len(found) != 1:
                raise ValueError(f"{p}: {len(found)} instances of vupe_pwgen in vupe_tx, not one")
            return found[0].lower()
    raise ValueError(f"no vupe_tx.spice among the levels {levels or LEVELS}")


LOCK_TX = ("xtxd", "xtxc")   # the lock deck's vupe_tx instances: the data lane's and the forwarded clock's
# A long deck starts its generators, too, from the lock deck's last instant (tx_bias gen, lock_ic): continuations of
# the lock deck from its last instant, 20 ns (scratch decks, r9 generator, 2026-12-22), moved vbn's 1 ns means by
# +3.7 / +1.2 / +2.1 mV at tt / slow / fast above the lock deck's mean within 2 ns with the loop's nodes alone
# set (the generators' cells from their operating point, coupling a charge into the bias that the loop takes
# tens of ns back), and by -0.02 / -0.6 / -0.01 mV (slow's the creep its lock deck still had) with the generators'
# nodes set as well
GENERATOR_IC = True


def lock_vectors(nodes: list[str], gen: list[str] = (), pwgen: str = "xpw") -> list[str]:
    """The lock deck's vectors: vbn, vbp, each state node of the loop (instance LOOP), and each node of the
    generator (instance pwgen) of both vupe_tx (LOCK_TX)."""
    return ["v(vbn)", "v(vbp)", *(f"v({LOOP}.{n})" for n in nodes),
            *(f"v({tx}.{pwgen}.{n})" for tx in LOCK_TX for n in gen)]


def tx_state(inst: str, gen_state: dict, levels: list[str] = None) -> list[str]:
    """A .ic of every node of the vupe_tx instance inst's generator from gen_state {NODE: V} (the lock deck's
    generator of the same lane, LoopLock.generator)."""
    if not gen_state:
        raise ValueError(f"{inst}: no generator state")
    pwgen = tx_generator(levels)
    terms = [f"v({inst}.{pwgen}.{k})={v:.6f}" for k, v in gen_state.items()]
    return [".ic " + " ".join(terms[:6])] + ["+ " + " ".join(terms[i:i + 6]) for i in range(6, len(terms), 6)]


def write_lock_deck(path: pathlib.Path, header: str, netlist: str, vdd: float, corner: str, wrfile: str,
                    levels: list[str] = None) -> list[str]:
    """Write the lock deck (the comment above LOCK_T_S); return (the loop's state nodes it writes besides vbn
    and vbp (loop_nodes), the generator's nodes it writes of both vupe_tx (generator_nodes))."""
    from vupe import train
    levels = list(levels or LEVELS)
    tx_levels = [f for f in levels if pathlib.Path(f).name == "vupe_tx.spice"]
    if len(tx_levels) != 1:
        raise ValueError(f"the lock deck needs vupe_tx.spice among the levels {levels}")
    nodes = loop_nodes(netlist)
    gen = generator_nodes(netlist)
    t_lock = lock_time(corner)
    ncyc = int(round(t_lock / T_CK))
    if abs(ncyc * T_CK - t_lock) > 1e-15:
        raise ValueError(f"the lock deck's {t_lock!r} s at {corner} are not a whole number of clock periods")
    sent = prbs.prbs7(2 * ncyc, seed=VICTIM_SEED)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set: the kit's standard cells are needed for the bench drivers")
    stdcells = pathlib.Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    ties = Ties()
    bias, bias_lines = tx_bias("vddc", levels=levels, power_up=True)
    pw = {f"pw{b}": n for b, n in enumerate(ties.code(train.PW_RESET, 4, "vddl"))}
    cpw = {f"pw{b}": n for b, n in enumerate(ties.code(FC_PW, 4, "vddc"))}
    L = [f"* Vupe lock deck: vupe_pwdll on the transmit clock with both of the slice's generators on its bias, "
         f"{t_lock * 1e9:.0f} ns at {corner} from the operating point, the clock held low until it starts (vupe/lane.py, "
         f"LOCK_T_S)",
         f".include {header}", f".include {netlist}", f".include {stdcells}",
         *(f".include {pathlib.Path(f) if pathlib.Path(f).is_absolute() else ROOT / f}" for f in tx_levels),
         "", "* ---- Sources ----", f"vddl vddl 0 {vdd}", f"vddc vddc 0 {vdd}", f"vddb vddb 0 {vdd}",
         *clock_sources(vdd),
         pwl("vd0", "d0raw", sent[0::2], T_CK0 + T_LAUNCH, T_CK, vdd),
         pwl("vd1", "d1raw", sent[1::2], T_CK0 + T_LAUNCH, T_CK, vdd),
         "xd0b d0 d0raw vddb 0 sg13g2_buf_4", "xd1b d1 d1raw vddb 0 sg13g2_buf_4",
         "", "* ---- Circuit: the loop, started as the chip starts it (no .ic) ----", *bias_lines,
         "", "* ---- Circuit: the data lane's transmitter on PW's reset code, its pad on the trace's estimate ----",
         tx_line("xtxd", dict(d0="d0", d1="d1", ck="ck", ckb="ckb", pad="padtx", vdd="vddl", **pw), bias, levels),
         f"xcpadtx padtx 0 cparasitic c={LOCK_PAD_C}",
         "", "* ---- Circuit: the forwarded clock's transmitter (1010) on FC_PW, its pad the same ----",
         tx_line("xtxc", dict(d0=ties.net(1, "vddc"), d1=ties.net(0, "vddc"), ck="ck", ckb="ckb", pad="padtxc",
                              vdd="vddc", **cpw), bias, levels),
         f"xcpadtxc padtxc 0 cparasitic c={LOCK_PAD_C}"]
    vec = lock_vectors(nodes, gen, tx_generator(levels))
    L += ["", "* ---- static pins (kit tie cells, one a pin) ----", *ties.lines(),
          "", "* ---- Analysis ----", ".save " + " ".join(vec), SOLVER, TRAN_OPTIONS, ".control",
          f"tran 5p {t_lock:.4e} 0 {LOCK_TMAX:.3e}", "set wr_singlescale", "set wr_vecnames",
          f"wrdata {wrfile} " + " ".join(vec), "rusage totiter traniter tranpoints", "quit", ".endc", ".end"]
    pathlib.Path(path).write_text("\n".join(L) + "\n")
    return nodes, gen


def window_mean(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> float:
    """The time average of v over [t0, t1] (trapezoids on the samples, v interpolated at both ends)."""
    if not t[0] - 1e-15 <= t0 < t1 <= t[-1] + 1e-15:
        raise ValueError(f"window {t0!r} .. {t1!r} s is not inside the record {t[0]!r} .. {t[-1]!r} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    vv = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return float(np.sum((vv[1:] + vv[:-1]) / 2 * np.diff(tt)) / (t1 - t0))


def read_lock(wrfile, nodes: list[str], t_lock: float, gen: list[str] = (), pwgen: str = "xpw") -> dict:
    """The lock deck's result from its wrdata file: dict(state = {"vbn", "vbp", NODE: V at the last instant}
    (tx_bias's ic), generators = {"xtxd": {NODE: V}, "xtxc": ...} (gen's nodes of both generators at the last
    instant, tx_state's), vbn_mean_v (over the last LOCK_AVG_S), creep_v (that mean minus the one over the
    LOCK_AVG_S before), relock_s (the end of the last clock period whose mean of vbn lies outside LOCK_BAND_V of
    that mean), ripple_v (peak to peak over
    the last LOCK_AVG_S), vbn_start_v). FileNotFoundError / ValueError for a missing or garbled file
    (measure.read_wrdata), a node missing, a record that does not end at t_lock; RuntimeError when the loop has
    not locked."""
    w = measure.read_wrdata(wrfile, lock_vectors(nodes, gen, pwgen))
    t, vbn = w["time"], w["v(vbn)"]
    if abs(t[-1] - t_lock) > 1e-13:
        raise ValueError(f"{wrfile}: the record ends at {t[-1]!r} s, not at the lock deck's end {t_lock!r} s")
    if t[0] > 1e-15 or t_lock < 2 * LOCK_AVG_S:
        raise ValueError(f"{wrfile}: the record {t[0]!r} .. {t[-1]!r} s is shorter than two windows of {LOCK_AVG_S!r} s")
    t_avg = t_lock - LOCK_AVG_S
    mean = window_mean(t, vbn, t_avg, t_lock)
    creep = mean - window_mean(t, vbn, t_avg - LOCK_AVG_S, t_avg)
    # relock on vbn's mean over each clock period: the ripple repeats every period (its crest left fast's samples
    # 2.5 mV above the mean at 59.96 ns of a locked 60 ns deck, creep +0.03 mV: scratch lock deck, 2026-12-22)
    n_per = int(round(t_lock / T_CK))
    per = np.array([window_mean(t, vbn, k * T_CK, (k + 1) * T_CK) for k in range(n_per)])
    outside = np.nonzero(np.abs(per - mean) > LOCK_BAND_V)[0]
    relock = float((outside[-1] + 1) * T_CK) if outside.size else 0.0
    last = t >= t_avg
    r = dict(vbn_mean_v=mean, creep_v=creep, relock_s=relock, ripple_v=float(np.ptp(vbn[last])),
             vbn_start_v=float(vbn[0]), t_lock=t_lock,
             state={"vbn": float(vbn[-1]), "vbp": float(w["v(vbp)"][-1]),
                    **{n: float(w[f"v({LOOP}.{n})"][-1]) for n in nodes}},
             generators={tx: {n: float(w[f"v({tx}.{pwgen}.{n})"][-1]) for n in gen} for tx in LOCK_TX} if gen else {})
    if relock > t_avg or abs(creep) > LOCK_CREEP_V:
        raise RuntimeError(f"{wrfile}: the loop has not locked: vbn last {LOCK_BAND_V * 1e3:.1f} mV off its final mean "
                           f"{mean * 1e3:.2f} mV at {relock * 1e9:.2f} ns (at most {t_avg * 1e9:.0f}), creep "
                           f"{creep * 1e3:+.3f} mV (at most {LOCK_CREEP_V * 1e3:.1f})")
    return r


def bias_drift(t: np.ndarray, vbn: np.ndarray, t_from: float = 0.0) -> dict:
    """How far the loop moves over a long deck: vbn's means over the first and the last stretch of the deck
    from t_from (LOCK_AVG_S each, or a quarter of the record where that is shorter, in whole clock periods
    so that the ripple averages out): dict(first_v, last_v, drift_v = last - first, start_v (vbn at t_from))."""
    span = t[-1] - t_from
    n = max(1, min(int(round(LOCK_AVG_S / T_CK)), int(span / 4 / T_CK)))
    win = n * T_CK
    if span < 2 * win:
        raise ValueError(f"a record of {span!r} s from {t_from!r} s holds no two windows of {win!r} s")
    first = window_mean(t, vbn, t_from, t_from + win)
    last = window_mean(t, vbn, t[-1] - win, t[-1])
    return dict(first_v=first, last_v=last, drift_v=last - first, window_s=win,
                start_v=float(np.interp(t_from, t, vbn)))


class LoopLock:
    """The lock deck of one bench process at one corner, run once: state() runs it the first time (the other
    callers, threads of the same process, wait for it) and gives every later caller the same state, dict(loop =
    the loop's state {"vbn", "vbp", NODE: V}, generators = {"xtxd": {NODE: V}, "xtxc": ...}, each lane's generator)
    at the lock deck's last instant, a copy each (lock_ic makes tx_bias's arguments of it); a failed
    lock deck fails every caller. Folder: the deck lock.sp, its log and wrdata file. For the block runs' cost
    lines it has a deck's name, cpu_s, wall_s and iterations."""

    name = "lock"

    def __init__(self, folder, header: str, netlist: str, vdd: float, corner: str, levels: list[str] = None,
                 log=print):
        self.dir = pathlib.Path(folder)
        self.header, self.netlist, self.vdd, self.corner = header, netlist, vdd, corner
        self.levels = list(levels or LEVELS)
        self.log = log
        self.cpu_s = float("nan")
        self.wall_s = float("nan")
        self.result = None
        self._error = None
        self._mutex = threading.Lock()

    @property
    def iterations(self) -> int:
        f = self.dir / "lock.log"
        return ngspice_counts(f).get("iterations", 0) if f.is_file() else 0

    def state(self) -> dict:
        with self._mutex:
            if self._error is not None:
                raise RuntimeError(f"the lock deck failed: {self._error}")
            if self.result is None:
                try:
                    self.result = self._run()
                except Exception as err:           # noqa: BLE001  (kept for every later caller, then raised)
                    self._error = err
                    raise
            return dict(loop=dict(self.result["state"]),
                        generators={k: dict(v) for k, v in self.result["generators"].items()})

    def _run(self) -> dict:
        self.dir.mkdir(parents=True, exist_ok=True)
        deck = self.dir / "lock.sp"
        nodes, gen = write_lock_deck(deck, self.header, self.netlist, self.vdd, self.corner, "lock.wr", self.levels)
        t0 = time.monotonic()
        self.cpu_s = run_ngspice(deck, self.dir / "lock.log")
        self.wall_s = time.monotonic() - t0
        r = read_lock(self.dir / "lock.wr", nodes, lock_time(self.corner), gen, tx_generator(self.levels))
        self.log(f"lock deck at {self.corner}: vupe_pwdll with both generators on its bias, {r['t_lock'] * 1e9:.0f} ns "
                 f"from vbn = {r['vbn_start_v'] * 1e3:.2f} mV; vbn {r['vbn_mean_v'] * 1e3:.2f} mV (mean over the last "
                 f"{LOCK_AVG_S * 1e9:.0f} ns), ripple {r['ripple_v'] * 1e3:.2f} mV pp, relock at {r['relock_s'] * 1e9:.1f} "
                 f"ns, creep {r['creep_v'] * 1e3:+.3f} mV; at its last instant vbn {r['state']['vbn'] * 1e3:.2f} mV, vbp "
                 f"{r['state']['vbp'] * 1e3:.2f} mV and {len(nodes)} other nodes of the loop, every long deck's .ic; "
                 f"{self.cpu_s / 60:.1f} CPU min")
        return r


# The neighbours' nominal lag on the model's time base (vupe/blocks.py's XTALK_LAG_S, the parameter file's
# xtalk_lag_s): neighbour bit k's UI starts this long after victim bit k's (T_BIT0 + k UI in this deck).
NEIGHBOUR_LAG_S = UI + 300e-12


def write_deck(path: pathlib.Path, header: str, netlist: str, vdd: float, codes: dict,
               nbits: int, wrfile: str, neighbours: dict = None, lock: dict = None, start: int = 0) -> np.ndarray:
    """Write the lane deck; return the bits sent (bit 2n on d0 and bit 2n+1 on d1 in clock cycle n). start: the
    stream bit the deck's first bit is (a part of the lane deck: simulate_parts), even, so that the deck's bit
    0 is an even UI; the victim's and the neighbours' bits are their PRBS7 streams from there.
    neighbours: dict(pw_s, lags_s=(n1, n2)), the neighbours' pulse width at their drivers' inputs and each
    one's lag on the model's time base (the model's worst phase at the lane's code, on_model); None: NRZ
    neighbours at NEIGHBOUR_LAG_S. lock: the loop's start state (LoopLock.state, tx_bias's ic) where vupe_tx
    takes vbn vbp. The loop is on the clock lane's supply vddc, through the 0 V source vidll, whose current
    gives its share (DLL_SUPPLY): not in the data lane's energy."""
    ncyc = nbits // 2
    if start < 0 or start % 2:
        raise ValueError(f"a lane deck starts at an even stream bit, not {start!r}")
    sent = prbs.prbs7(start + 2 * ncyc, seed=VICTIM_SEED)[start:]
    t_data = T_CK0 + T_LAUNCH                       # first d0/d1 launch, s
    t_stop = T_CK0 + (ncyc + 6) * T_CK              # room for the path's latency, s
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set: the kit's standard cells are needed for the bench drivers")
    stdcells = pathlib.Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    L = [f"* Vupe lane: PRBS7, {2 * ncyc} bits at 2 Gb/s from stream bit {start}, codes {codes}, the forwarded "
         f"clock on code {FC_PW}",
         f".include {header}", f".include {netlist}", f".include {stdcells}"]
    for f in LEVELS:
        L.append(f".include {ROOT / f}")
    L += ["", "* ---- Sources ----",
          f"vddl vddl 0 {vdd}", f"vddc vddc 0 {vdd}", f"vddb vddb 0 {vdd}",
          *clock_sources(vdd),
          pwl("vd0", "d0raw", sent[0::2], t_data, T_CK, vdd),
          pwl("vd1", "d1raw", sent[1::2], t_data, T_CK, vdd),
          "xd0b d0 d0raw vddb 0 sg13g2_buf_4", "xd1b d1 d1raw vddb 0 sg13g2_buf_4"]
    for k, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        agg = prbs.prbs7(start + 2 * ncyc, seed=seed)[start:]
        # Neighbour bit j's UI starts `lag` after victim bit j's (T_BIT0 + j UI): the source's edge starts
        # T_EDGE/2 before its crossing. At the nominal lag the neighbours' bits change near the victim's UI
        # boundaries at its driver (about 300 ps after the clock edge that launched them).
        if neighbours is None:
            src = pwl(f"vn{k}", f"n{k}raw", agg, T_BIT0 + NEIGHBOUR_LAG_S - T_EDGE / 2, UI, vdd)
        else:
            src = pwl_shaped(f"vn{k}", f"n{k}raw", agg, T_BIT0 + float(neighbours["lags_s"][k - 1]) - T_EDGE / 2,
                             float(neighbours["pw_s"]), vdd)
        L += [src,
              f"xn{k}b n{k}in n{k}raw vddb 0 sg13g2_buf_4",
              f"xn{k}drv n{k}in n{k}tx vddb 0 vupe_txdrv", f"xn{k}ptx n{k}tx vddb 0 vupe_pad",
              f"xn{k}prx n{k}rx vddb 0 vupe_pad"]
    ties = Ties()
    bias, bias_lines = tx_bias(DLL_SUPPLY, levels=LEVELS, **lock_ic(lock, ["xtxd", "xtxc"]))
    if bias_lines:
        bias_lines = [f"vidll {DLL_SUPPLY} vddc 0", *bias_lines]
    pw = {f"pw{b}": n for b, n in enumerate(ties.code(codes["pw"], 4, "vddl"))}
    cpw = {f"pw{b}": n for b, n in enumerate(ties.code(FC_PW, 4, "vddc"))}      # FC_PW, not PW
    k = ties.code(codes["deskew"], 6, "vddl")
    te = ties.code(codes["trim_even"], 5, "vddl")
    to = ties.code(codes["trim_odd"], 5, "vddl")
    L += ["", "* ---- Circuit: the transmitters' bias ----", *bias_lines]
    L += ["", "* ---- Circuit: data lane ----",
          tx_line("xtxd", dict(d0="d0", d1="d1", ck="ck", ckb="ckb", pad="padtx", vdd="vddl", **pw), bias)]
    L += ["xchd padtx padrx n1tx n1rx n2tx n2rx 0 channel_15mm",
          f"xrx padrx ckin {ties.net(0, 'vddl')} {' '.join(k)} {' '.join(te)} {' '.join(to)} qe qo cke cko "
          "vddl 0 vupe_rx"]
    # the deserialiser's first flops (RESET_B tied high), the next stage: on the bench supply, so that the
    # data lane's supply vddl carries the lane alone
    rstb = ties.net(1, "vddb")
    L += [f"xqef qef cke qe {rstb} vddb 0 sg13g2_dfrbpq_1", f"xqof qof cko qo {rstb} vddb 0 sg13g2_dfrbpq_1"]
    L += ["", "* ---- Circuit: forwarded-clock lane ----",
          tx_line("xtxc", dict(d0=ties.net(1, "vddc"), d1=ties.net(0, "vddc"), ck="ck", ckb="ckb", pad="padtxc",
                               vdd="vddc", **cpw), bias)]
    L += ["xchc padtxc padrxc c1tx c1rx c2tx c2rx 0 channel_15mm"]
    cq_lo = ties.net(0, "vddb")
    for k_ in (1, 2):
        L += [f"xc{k_}drv {cq_lo} c{k_}tx vddb 0 vupe_txdrv", f"xc{k_}ptx c{k_}tx vddb 0 vupe_pad",
              f"xc{k_}prx c{k_}rx vddb 0 vupe_pad"]
    L += ["xfc padrxc ckin ckinb vddc 0 vupe_fcrx"]
    L += ["", "* ---- Circuit: static pins (kit tie cells, one a pin) ----", *ties.lines()]
    L += ["", "* ---- Analysis ----",
          ".save v(padrx) v(xrx.rxin) v(xrx.vref) v(cke) v(cko) v(qe) v(qo) v(qef) v(qof) i(vddl) v(ckin) "
          "v(padtx) v(ck)" + (" v(vbn) i(vidll)" if bias_lines else ""),
          SOLVER, TRAN_OPTIONS, ".control",
          # 10 ps largest step: the truncation-error control shortens it on every edge; against a 4 ps
          # cap it halved the steps and moved the eye's width and height by under 1 % (64-bit run, tt).
          f"tran 5p {t_stop:.4e} 0 10p",
          "set wr_singlescale", "set wr_vecnames",
          f"wrdata {wrfile} v(padrx) v(xrx.rxin) v(xrx.vref) v(cke) v(cko) v(qe) v(qo) v(qef) v(qof) i(vddl) "
          "v(ckin) v(padtx)" + (" v(vbn) i(vidll)" if bias_lines else ""),
          "rusage totiter traniter tranpoints", "quit", ".endc", ".end"]
    path.write_text("\n".join(L) + "\n")
    return sent


# KLU found no operating point for the lane deck at fast (round 12c's generator, codes 15 / 54 / 22 / 22, bench
# lane, run r12c2-lane-fast, 2026-12-22: gmin and source stepping failed, "trouble with" a pad's ESD diode), with
# or without the .ic and on code 14 or round 11b's generator alike, where ngspice's default solver (Sparse) found
# it in its dynamic gmin stepping (scratch copies of that deck; docs/failures/lane-fast-klu-operating-point.md).
# The two solve the same equations; a deck whose operating point KLU does not find runs once more on the default
# solver, and the run says so. So does a deck whose transient stops on KLU with its time step too small: the lane
# deck at tt with the 24u-pair slicers and the reference path stopped at 12.82 ns on KLU ("trouble with node vbn"),
# and the same deck to 20 ns passed on the default solver, on KLU with Gear's method and on KLU with an 8 ps
# largest step (scratch copies, 2026-12-23; docs/failures/lane-klu-timestep.md).
OP_FAILED = "the operating point could not be simulated"
STEP_FAILED = "timestep too small"
KLU_FAILURES = {OP_FAILED: "found no operating point", STEP_FAILED: "stopped with its time step too small"}


def _ngspice_once(deck: pathlib.Path, log: pathlib.Path) -> tuple[int, float]:
    """One ngspice batch run of deck in its folder, its output to log: (exit code, CPU time in s, user + system,
    the operating system's count)."""
    with log.open("w") as fh:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=fh, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = rc = os.waitstatus_to_exitcode(status)
    return rc, usage.ru_utime + usage.ru_stime


def run_ngspice(deck: pathlib.Path, log: pathlib.Path) -> float:
    """Run ngspice in batch mode in the deck's folder; fail on a non-zero exit or an error line. Returns the
    processes' CPU time (user + system, the operating system's count), s. A deck on KLU (SOLVER) whose log says
    that the operating point could not be found (OP_FAILED) or that the transient's time step became too small
    (STEP_FAILED) runs once more on ngspice's default solver (the note above OP_FAILED): the copy NAME_sparse.sp
    without the SOLVER line, its output in log (the KLU run's log kept as LOG_klu.log); that run must pass
    check_ngspice itself."""
    rc, cpu = _ngspice_once(deck, log)
    text = deck.read_text()
    seen = log.read_text(errors="replace").lower()
    why = next((w for key, w in KLU_FAILURES.items() if key in seen), None)
    if why and SOLVER in text.splitlines():
        log.replace(log.with_name(log.stem + "_klu" + log.suffix))
        sparse = deck.with_name(deck.stem + "_sparse" + deck.suffix)
        sparse.write_text("\n".join(f"* {SOLVER[1:]} left out: on it the run {why} ({log.stem}_klu{log.suffix})"
                                     if ln == SOLVER else ln for ln in text.splitlines()) + "\n")
        print(f"{deck.name}: the run on KLU {why}; run again on ngspice's default solver ({sparse.name})",
              flush=True)
        rc, cpu2 = _ngspice_once(sparse, log)
        check_ngspice(sparse, rc, log)
        return cpu + cpu2
    check_ngspice(deck, rc, log)
    return cpu


def ngspice_counts(log: pathlib.Path) -> dict:
    """ngspice's own counts of a run from its log (its rusage lines): iterations, transient iterations and
    time points; a count that is absent is left out."""
    text = log.read_text(errors="replace")
    out = {}
    for key, pat in (("iterations", "Total iterations"), ("tran_iterations", "Transient iterations"),
                     ("timepoints", "Transient timepoints")):
        m = re.search(rf"^{pat} = (\d+)", text, re.M)
        if m:
            out[key] = int(m.group(1))
    return out


def check_ngspice(deck: pathlib.Path, rc: int, log: pathlib.Path) -> None:
    """A run of deck failed if ngspice exited non-zero or its log holds an error line, an interrupted
    simulation or a time step too small: raise RuntimeError with the first such lines."""
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation interrupted" in ln.lower()
           or "timestep too small" in ln.lower()]
    if rc != 0 or bad:
        raise RuntimeError(f"ngspice failed (exit {rc}) on {deck.name}: {bad[:3]}")


def analyse(w: dict, sent: np.ndarray, vdd: float, corner: str, report=None) -> dict:
    """Decisions of both slicers as their deserialiser flops take them, one latency alignment, the read
    margins, the receive clock's duty, the eye at rxin and the data lane's energy.
    report(r), if given, sees errors and bits before the eye is measured (a closed eye raises)."""
    t = w["time"]
    vh = vdd / 2
    # Each slicer decides at its clock's rising edge; its flop takes q one period later and the lane
    # reads the flop's Q half a period after that (T_READ after the decision edge).
    te = timing.crossings(t, w["v(cke)"], vh, +1)
    to = timing.crossings(t, w["v(cko)"], vh, +1)
    te = te[(te > T_SETTLE) & (te + T_READ < t[-1])]
    to = to[(to > T_SETTLE) & (to + T_READ < t[-1])]
    if len(te) < 10 or len(to) < 10:
        raise RuntimeError(f"too few slicer clock edges after settling: {len(te)} even, {len(to)} odd")
    qe = measure.logic_bits(t, w["v(qef)"], te + T_READ, vdd)
    qo = measure.logic_bits(t, w["v(qof)"], to + T_READ, vdd)
    t_dec = np.concatenate([te, to])
    order = np.argsort(t_dec)
    t_dec = t_dec[order]
    got = np.concatenate([qe, qo])[order]          # received stream, in time order, both slicers
    if np.any(np.diff(t_dec) < 0.5 * UI):
        raise RuntimeError("even and odd decisions are not interleaved one UI apart")
    # got[k] is compared with sent[k + lag]: lag is the sent bit that the first kept decision carries.
    # The path is causal: the first kept decision carries a bit sent before T_SETTLE, so the lag is at
    # most the bits launched by then. Every lag is scored over len(sent) - max_lag bits.
    max_lag = int((T_SETTLE - T_CK0) / UI) + 1
    if len(sent) - max_lag < 32 or len(got) < 32:
        raise RuntimeError(f"too few bits to align: {len(sent)} sent, {len(got)} decisions")
    lag, errors, bits = measure.align(got, sent, max_lag)
    # The compared bits' span at the slicers: from half a UI before the first compared decision.
    t0 = t_dec[0] - UI / 2
    t1 = t0 + bits * UI
    r = {"errors": errors, "bits": bits, "lag": lag, "decisions": len(got), "sent": len(sent)}
    # Read margins of the flops: q settles at the latest `settle` after its decision edge and first
    # changes at the earliest `change` after it; the flop on the next edge needs
    #   setup margin = T_CK - settle - t_setup,  hold margin = change - t_hold.
    settle_e, change_e = timing.decision_timing(t, w["v(qe)"], vh, te, T_CK)
    settle_o, change_o = timing.decision_timing(t, w["v(qo)"], vh, to, T_CK)
    settle, change = max(settle_e, settle_o), min(change_e, change_o)
    duty, spacing = timing.duty_and_spacing(t, w["v(cke)"], w["v(cko)"], vh, T_SETTLE)
    r.update(q_settle_ps=settle * 1e12, q_change_ps=change * 1e12,
             setup_margin_ps=(T_CK - settle - T_SETUP[corner]) * 1e12,
             hold_margin_ps=(change - T_HOLD[corner]) * 1e12,
             cke_duty_pct=duty * 100, cke_cko_ps=spacing * 1e12)
    if report:
        report(r)
    d = w["v(xrx.rxin)"] - w["v(xrx.vref)"]        # slicer input (after the input switch) against vref, V
    eye = measure.eye(t, d, UI, t0, t1)
    energy = measure.energy_pj_per_bit(t, w["i(vddl)"], vdd, t0, t1, bits)
    # Where the even slicer's clock edge falls in the folded eye (for the deskew code), from the centre.
    phase = ((te[0] - t0) % UI) - eye["centre_s"]
    phase = (phase + UI / 2) % UI - UI / 2
    r.update(eye_width_ui=eye["width_ui"], eye_height_mv=eye["height_mv"], energy_pj_per_bit=energy,
             clock_from_centre_ps=phase * 1e12, centre_ps=eye["centre_s"] * 1e12, t0=t0, t1=t1,
             wave=(t, d), te0=float(te[0]))
    return r


def simulate(workdir: pathlib.Path, header: str, netlist: str, vdd: float, corner: str, codes: dict,
             nbits: int, tag: str = "lane", report=None, neighbours: dict = None, lock: dict = None,
             start: int = 0) -> dict:
    """Write and run one lane deck in workdir (neighbours and lock as write_deck takes them); return the
    analysed figures. With the loop in the deck, also (printed at once, before the eye is measured) how far
    vbn moved over the deck (bias_drift: vbn_drift_mv) and the loop's supply power over the compared bits
    (pwdll_power_uw, its share of the clock lane's supply vddc)."""
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{tag}.sp"
    wr = f"{tag}.wr"
    sent = write_deck(deck, header, netlist, vdd, check_codes(codes), nbits, wr, neighbours, lock, start)
    cpu = run_ngspice(deck, workdir / f"{tag}.log")
    n = ngspice_counts(workdir / f"{tag}.log")
    print(f"lane deck{f' from stream bit {start}' if start else ''}: {cpu / 60:.1f} CPU min, "
          f"{n.get('timepoints', 0)} time points, {n.get('iterations', 0)} Newton iterations", flush=True)
    names = ["v(xrx.rxin)", "v(xrx.vref)", "v(cke)", "v(cko)", "v(qe)", "v(qo)", "v(qef)", "v(qof)",
             "i(vddl)"]
    loop = "vupe_pwdll" in deck.read_text()
    w = measure.read_wrdata(workdir / wr, names + (["v(vbn)", "i(vidll)"] if loop else []))
    drift = bias_drift(w["time"], w["v(vbn)"]) if loop else None
    if drift:
        print(f"the loop over the lane deck: vbn {drift['start_v'] * 1e3:.2f} mV at t = 0 (the lock deck's last "
              f"instant {lock['loop']['vbn'] * 1e3:.2f} mV), {drift['first_v'] * 1e3:.2f} mV over its first "
              f"{drift['window_s'] * 1e9:.0f} ns and {drift['last_v'] * 1e3:.2f} mV over its last", flush=True)
    r = analyse(w, sent, vdd, corner, report)
    r["sent_bits"], r["start"] = sent, int(start)
    if drift:
        # the loop's supply current through vidll (negative where it delivers, as a supply's), over the compared bits
        power = -vdd * window_mean(w["time"], w["i(vidll)"], r["t0"], r["t1"])
        r.update(vbn_drift_mv=drift["drift_v"] * 1e3, pwdll_power_uw=power * 1e6)
    return r


# The lane deck in LANE_PARTS decks side by side: part k sends stream bits k PART_BITS .. (k + 1) PART_BITS - 1
# of the same PRBS7 streams (the victim's and the neighbours'), each from the lock deck's state at t = 0 (the
# clock's phase of every deck), its first T_SETTLE not compared (its line and clock path settle; longer than
# a bit's response, so that a compared bit's neighbours in time are its own part's bits). The lane's figures are
# the parts' together (combine_parts): errors and bits their sums, the eye the union of their windows
# (measure.eye_segments), the energy their bit-weighted mean, the read margins the worst, the clock's duty and
# spacing their mean. Why: the whole deck was the CI's longest single run (31 to 41 CPU minutes after the block
# runs, and a KLU stop cost it whole again; docs/failures/ci-budget-round13.md). A part compares its bits less
# the latency's 8 (two parts of 144 compared 136 each at tt and fast in the CI run of 3e506cc), so three of 96
# compare about 264 (the rows: 254).
LANE_PARTS = 3
PART_BITS = 96


def part_folder(workdir: pathlib.Path, k: int) -> pathlib.Path:
    """The folder of the lane deck's part k: lane for the first (vupe/eyeplot.py reads it), lane_pK after."""
    return pathlib.Path(workdir) / ("lane" if k == 0 else f"lane_p{k}")


def combine_parts(rs: list) -> dict:
    """The lane's figures from its parts' analyse results (simulate's, in stream order; module comment above
    LANE_PARTS). Adds windows: each part's compared span on the stream's time base (its t0, t1 moved by its
    start's UIs), sent_bits the stream's bits of every part, t0 / t1 the first window's start and the last one's
    end. ValueError for no part, parts out of stream order or not one after another."""
    if not rs:
        raise ValueError("no part of the lane deck to combine")
    for a, b in zip(rs, rs[1:]):
        if b["start"] != a["start"] + len(a["sent_bits"]):
            raise ValueError(f"lane deck parts from stream bits {a['start']} ({len(a['sent_bits'])} bits) and "
                             f"{b['start']}: not one after another")
    if rs[0]["start"] != 0:
        raise ValueError(f"the lane deck's first part starts at stream bit {rs[0]['start']}, not 0")
    bits = sum(r["bits"] for r in rs)
    out = dict(errors=sum(r["errors"] for r in rs), bits=bits, decisions=sum(r["decisions"] for r in rs),
               sent=sum(r["sent"] for r in rs), lag=rs[0]["lag"], lags=[r["lag"] for r in rs], parts=len(rs),
               q_settle_ps=max(r["q_settle_ps"] for r in rs), q_change_ps=min(r["q_change_ps"] for r in rs),
               setup_margin_ps=min(r["setup_margin_ps"] for r in rs),
               hold_margin_ps=min(r["hold_margin_ps"] for r in rs),
               cke_duty_pct=float(np.mean([r["cke_duty_pct"] for r in rs])),
               cke_cko_ps=float(np.mean([r["cke_cko_ps"] for r in rs])))
    eye = measure.eye_segments([(*r["wave"], r["t0"], r["t1"]) for r in rs], UI)
    phase = ((rs[0]["te0"] - rs[0]["t0"]) % UI) - eye["centre_s"]
    phase = (phase + UI / 2) % UI - UI / 2
    out.update(eye_width_ui=eye["width_ui"], eye_height_mv=eye["height_mv"], centre_ps=eye["centre_s"] * 1e12,
               clock_from_centre_ps=phase * 1e12,
               energy_pj_per_bit=sum(r["energy_pj_per_bit"] * r["bits"] for r in rs) / bits,
               sent_bits=np.concatenate([r["sent_bits"] for r in rs]),
               windows=[(r["t0"] + r["start"] * UI, r["t1"] + r["start"] * UI) for r in rs],
               starts=[r["start"] for r in rs])
    out.update(t0=out["windows"][0][0], t1=out["windows"][-1][1])
    if all("vbn_drift_mv" in r for r in rs):
        out["vbn_drift_mv"] = max((r["vbn_drift_mv"] for r in rs), key=abs)
        out["pwdll_power_uw"] = sum(r["pwdll_power_uw"] * r["bits"] for r in rs) / bits
    return out


def simulate_parts(workdir: pathlib.Path, header: str, netlist: str, vdd: float, corner: str, codes: dict,
                   parts: int = LANE_PARTS, part_bits: int = PART_BITS, report=None, neighbours: dict = None,
                   lock: dict = None) -> dict:
    """The lane deck in `parts` decks side by side (part_folder(workdir, k), simulate's each; module comment
    above LANE_PARTS), combined (combine_parts); report(r) then sees the lane's errors and bits, once."""
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(parts) as pool:
        futs = [pool.submit(simulate, part_folder(workdir, k), header, netlist, vdd, corner, codes, part_bits,
                            neighbours=neighbours, lock=lock, start=k * part_bits) for k in range(parts)]
        rs = [f.result() for f in futs]
    r = combine_parts(rs)
    if "vbn_drift_mv" in r:
        print(f"vbn_drift_mv = {r['vbn_drift_mv']:.4g}", flush=True)
    if report:
        report(r)
    return r


# The lane deck's time base against the model's: stream bit 0 is serialised in the UI that starts at
# T_BIT0 (the clock source's first crossing of vdd/2, then UI_OF_BIT UIs; vupe/blocks.py's t_bit), the
# model's t = 0 for that bit.
UI_OF_BIT = 2
T_BIT0 = T_CK0 + T_EDGE / 2 + UI_OF_BIT * UI


def model_width_error_pct(p: dict, pw: int, r: dict, neighbours: dict = None) -> tuple[float, dict]:
    """eye_width_error_pct: the model's jitter-off eye of the lane's own victim and neighbour bits at code
    pw (model.pattern_eye) over the lane's compared span, moved to the model's time base (t - T_BIT0) and
    cut to where the model has every bit that reaches v(t), against the transistor eye's width:
    100 |model - lane| / lane. neighbours as the deck had them (write_deck): dict(pw_s, lags_s) gives the
    model's pulse-width-shaped neighbours at pw (neighbour_response) at those lags; the deck's pw_s must be
    the file's at pw; None the file's NRZ records at its lag. Returns (the figure, the model's eye dict)."""
    from vupe import model
    ncyc = len(r["sent_bits"]) // 2
    agg = [prbs.prbs7(2 * ncyc, seed=s) for s in AGGRESSOR_SEEDS]      # the streams from bit 0, as the parts
    if neighbours is None:
        kw = dict(neighbours="nrz")
    else:
        if abs(float(neighbours["pw_s"]) - float(p["pw_s"][int(pw)])) > 1e-15:
            raise ValueError(f"the deck's neighbours are {neighbours['pw_s']!r} s wide, the file's code {pw} "
                             f"{p['pw_s'][int(pw)]!r} s: not the same neighbours")
        kw = dict(neighbours="pw", lags_s=tuple(neighbours["lags_s"]))
    span = model.pattern_eye(p, pw, r["sent_bits"], *agg, **kw)    # the widest span the model allows
    if "windows" in r:                                              # the lane deck's parts (combine_parts)
        # each part's window from where that part has every bit that reaches v(t) (its deck began from the
        # lock state, with no earlier bits), as the one deck's window from where the stream has them
        starts = r.get("starts", [0] * len(r["windows"]))
        wins = [(max(a - T_BIT0, span["t0_s"] + k * UI), min(b - T_BIT0, span["t1_s"]))
                for (a, b), k in zip(r["windows"], starts)]
        m = model.pattern_eye(p, pw, r["sent_bits"], *agg, windows_s=wins, **kw)
    else:
        t0 = max(r["t0"] - T_BIT0, span["t0_s"])
        t1 = min(r["t1"] - T_BIT0, span["t1_s"])
        m = model.pattern_eye(p, pw, r["sent_bits"], *agg, window_s=(t0, t1), **kw)
    lane_w = float(r["eye_width_ui"])
    if not lane_w > 0:
        raise ValueError(f"the transistor eye's width is {lane_w!r}: no error to take")
    return 100.0 * abs(m["width_ui"] - lane_w) / lane_w, m


def signoff_env() -> tuple[str, str, pathlib.Path, float, str]:
    """The corner as signoff hands it to a command bench; a missing variable is an error."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset "
                           "(use `signoff sim signoff/vupe.toml lane --corner tt`)")
    e = os.environ
    return (e["SIGNOFF_HEADER"], e["SIGNOFF_NETLIST"], pathlib.Path(e["SIGNOFF_DIR"]),
            float(e["SIGNOFF_VDD"]), e["SIGNOFF_CORNER"])


NBITS = LANE_PARTS * PART_BITS   # bits sent in all (the parts': LANE_PARTS)


def main() -> int:
    from vupe import blocks
    header, netlist, workdir, vdd, corner = signoff_env()
    workdir = workdir.resolve()
    say = lambda s: print(s, flush=True)                                   # noqa: E731
    say(f"lane at {corner}: vdd {vdd} V; 1. the model's block runs (schematic)")
    # the code search's codes and PW's reset code, at which the lane sends until PW is written (the training's
    # stimulus takes that code's eye too)
    from vupe import train
    # the loop's lock deck, once for this process: the block runs' decks and the lane deck start from it
    lock = LoopLock(workdir / "lock", header, netlist, vdd, corner, log=say)
    p, pw, widths = blocks.run_model(workdir / "model", header, netlist, vdd, corner, log=say, also=(train.PW_RESET,),
                                     lock=lock)
    return on_model(workdir, header, netlist, vdd, corner, p, pw, widths, say,
                    lock=lock.state() if tx_has_bias() else None)


# The logic rows (lane.logic_*) are at tt alone: the bench runs the 16-lane logic bench at that corner.
LOGIC_CORNERS = ("tt",)
LOGIC_FIGURES = ("failures", "lanes_up", "bad_lane_down", "train_time_us")


def start_logic_bench(workdir: pathlib.Path):
    """Start tests/logic/logic_bench.py on this run's own parameter file (workdir/model/model_params.json) in
    workdir/logic, its output to workdir/logic/logic_bench.log: (the process, the log)."""
    params = workdir / "model" / "model_params.json"
    if not params.is_file():
        raise RuntimeError(f"no parameter file at {params}: the block runs have not written this run's model")
    folder = workdir / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "logic_bench.log"
    with open(log, "w") as fh:
        proc = subprocess.Popen([sys.executable, str(ROOT / "tests" / "logic" / "logic_bench.py"), str(params),
                                 "--workdir", str(folder)], stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT)
    return proc, log


def finish_logic_bench(proc, log: pathlib.Path) -> dict:
    """Wait for the logic bench; its result (DIR/bench/logic_result.json). RuntimeError when it exited
    non-zero or wrote no result."""
    rc = proc.wait()
    result = log.parent / "bench" / "logic_result.json"
    if rc != 0 or not result.is_file():
        tail = log.read_text(errors="replace").splitlines()[-5:] if log.is_file() else []
        raise RuntimeError(f"the logic bench failed (exit {rc}; {log}): {tail}")
    import json
    return json.loads(result.read_text())


def logic_figures(res: dict) -> list[str]:
    """The logic rows' lines of bench lane (lane.logic_NAME = value) from the logic bench's result, after its
    findings; ValueError when a figure is missing or not a number."""
    lines = [f"logic bench: FAILED: {msg}" for msg in res.get("findings", [])]
    for name in LOGIC_FIGURES:
        v = res.get(name)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not np.isfinite(v):
            raise ValueError(f"the logic bench's result has no number {name}: {v!r}")
        lines.append(f"logic_{name} = {v:.6g}" if isinstance(v, float) else f"logic_{name} = {v}")
    return lines


def training_offsets(p: dict) -> tuple[tuple[float, float], str]:
    """The slicers' untrimmed offsets (even, odd) the training takes, V, and where they come from: for a
    version 2 parameter file the thresholds under cal at trim code 16 (offset_cal_v: what the calibration
    trims; the training adds offset_mission_v - offset_cal_v in mission mode), for a version 1 file its one
    threshold offset_v on both slicers."""
    if p.get("params_version", 1) >= 2:
        return ((float(p["offset_cal_v"]["even"]), float(p["offset_cal_v"]["odd"])),
                "the block runs' front end at trim code 16 with cal = 1, no mismatch")
    return (float(p["offset_v"]), float(p["offset_v"])), "the block runs' slicer at trim code 16, no mismatch"


def on_model(workdir, header, netlist, vdd, corner, p, pw, widths, say=print, lock: dict = None) -> int:
    """Steps 2 to 4 of the bench on the block runs' parameters p (their file in workdir/model) and the
    pulse-width code pw they picked: the training, the transistor deck on its codes, the model's eye of
    the same bits. Prints the figures. lock: the loop's start state (LoopLock.state) where vupe_tx takes
    vbn vbp."""
    from vupe import model, train
    workdir = pathlib.Path(workdir)
    eye = model.StatEye(p, pw)
    say(f"model: pulse-width code {pw}, opening {widths[pw]:.4f} UI at 1e-12 ({eye.assumes(model.residual_ranges_v(p))}); "
        "openings " + ", ".join(f"{c}: {w:.3f}" for c, w in sorted(widths.items())))
    offsets, where = training_offsets(p)
    say(f"2. vupe_link (Icarus) trains lane 0 on this model, its slicers' untrimmed offsets {offsets[0] * 1e3:+.2f} / "
        f"{offsets[1] * 1e3:+.2f} mV (even / odd; {where})")
    # UI_CODES, the deskew codes in one UI, as firmware programs it from the corner's deskew line
    ui_codes = model.ui_codes(p)
    t = train.train_lane(workdir / "model" / "model_params.json", pw, offsets, workdir / "train",
                         ui_codes=ui_codes)
    for msg in t["findings"]:
        say(f"training: {msg}")
    if not t["up"]:
        raise RuntimeError(f"the logic left lane 0 down (state {t['state']}, cause {t['cause']}) on this corner's "
                           "model: no codes to run the lane on")
    codes = check_codes({k: t[k] for k in CODE_LIMITS})
    say(f"codes the logic found (UI_CODES {ui_codes}): pulse width {codes['pw']} (PW register), deskew {codes['deskew']}, trims "
        f"{codes['trim_even']} (even) / {codes['trim_odd']} (odd), after {t['train_words']} words "
        f"({t['train_us']:.1f} us); the model gives BER {t['ber_even']:.1e} / {t['ber_odd']:.1e} there and "
        + ("the code is not open at the scan's edge rate" if t["centre_error_steps"] is None else
           f"the code {t['centre_error_steps']:+.2f} deskew steps from its eye's middle"))
    # the neighbours: the lane's pulse-width shaping at its code, each at the model's worst phase for that code
    # (within the slice's lane-to-lane skew of +-0.25 UI about the nominal lag, model.StatEye)
    n_eye = eye if codes["pw"] == pw else model.StatEye(p, codes["pw"])
    neighbours = dict(pw_s=float(p["pw_s"][codes["pw"]]), lags_s=tuple(float(x) for x in n_eye.lags_s))
    say(f"3. the transistor lane on those codes, {NBITS} bits; the neighbours pulse-width shaped at code "
        f"{codes['pw']} ({neighbours['pw_s'] * 1e12:.1f} ps at their drivers' inputs), at the model's worst "
        f"lags {neighbours['lags_s'][0] * 1e12:.0f} / {neighbours['lags_s'][1] * 1e12:.0f} ps (nominal "
        f"{NEIGHBOUR_LAG_S * 1e12:.0f} ps)")
    def report(r):
        print(f"bits simulated: {r['sent']} sent in {r['parts']} decks side by side, {r['decisions']} decisions "
              f"after {T_SETTLE * 1e9:.0f} ns of settling in each, {r['bits']} compared at a latency of "
              f"{' / '.join(map(str, r['lags']))} bits")
        print(f"q is read from the deserialiser's flops (kit sg13g2_dfrbpq_1), which take it on the next "
              f"rising edge of the slicer's own clock; setup {T_SETUP[corner] * 1e12:.0f} ps, hold "
              f"{T_HOLD[corner] * 1e12:.0f} ps (the kit's Liberty, rounded up)")
        print(f"q settles at most {r['q_settle_ps']:.1f} ps and first changes at least "
              f"{r['q_change_ps']:.1f} ps after its clock edge")
        for k in ("setup_margin_ps", "hold_margin_ps", "cke_duty_pct", "cke_cko_ps"):
            print(f"{k} = {r[k]:.6g}")
        print(f"errors = {r['errors']}")
        print(f"bits = {r['bits']}", flush=True)

    logic = start_logic_bench(workdir) if corner in LOGIC_CORNERS else None
    try:                                          # the logic bench ends with the bench, whatever stops it
        r = simulate_parts(workdir, header, netlist, vdd, corner, codes, report=report, neighbours=neighbours,
                           lock=lock)
        lag = p["slicer_lag_s"] * 1e12
        print(f"even slicer's clock edge {r['clock_from_centre_ps']:+.1f} ps from the eye centre; with the slicer's "
              f"aperture lag ({lag:.1f} ps, block runs) it decides {r['clock_from_centre_ps'] + lag:+.1f} ps from it")
        for k in ("eye_width_ui", "eye_height_mv", "energy_pj_per_bit"):
            print(f"{k} = {r[k]:.6g}")
        if "pwdll_power_uw" in r:
            print(f"the loop's supply power (vupe_pwdll on the clock lane's supply vddc, not in the data lane's energy) "
                  f"over the compared bits: {r['pwdll_power_uw']:.1f} uW, {r['pwdll_power_uw'] * 1e-6 * UI * 1e12:.3f} "
                  "pJ a bit")
            print(f"pwdll_power_uw = {r['pwdll_power_uw']:.6g}")
        err, m = model_width_error_pct(p, codes["pw"], r, neighbours)
        print(f"4. the model's eye of the same bits (jitter and noise off, code {codes['pw']}, the same shaped "
              f"neighbours at the same lags): width "
              f"{m['width_ui']:.4f} UI, height {m['height_mv']:.1f} mV over {(m['t1_s'] - m['t0_s']) / UI:.0f} UI; "
              f"the transistors' {r['eye_width_ui']:.4f} UI, {r['eye_height_mv']:.1f} mV")
        print(f"eye_width_error_pct = {err:.4g}")
        if logic is not None:
            say(f"5. the 16-lane logic bench around this run's model (tests/logic/logic_bench.py, log {logic[1]})")
            for line in logic_figures(finish_logic_bench(*logic)):
                print(line)
    finally:
        if logic is not None and logic[0].poll() is None:
            logic[0].kill()
            logic[0].wait()
    from vupe import blocks
    print(blocks.cpu_line(f"bench lane at {corner}"), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
