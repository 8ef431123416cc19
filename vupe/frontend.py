"""The receive front end's slicer thresholds in calibration and in mission mode: what the offset trim found
under cal = 1 leaves when cal = 0.

Usage:   from vupe import frontend
         r = frontend.run_frontend(folder, header, netlist, vdd, corner)      # one deck, its figures reduced
         python3 -m vupe.frontend      (as a signoff command bench: reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
                                        SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER; prints the figures)
Purpose: the slicers' offset calibration runs with cal = 1: vupe_rxsw's gate B puts rxin, both slicers'
         input, on vref, and the logic searches each trim code for the decision to flip at in = ref. In
         mission mode (cal = 0) rxin comes from the pad through gate A. The slicers' kickback lands on rxin
         (common to both slicers), and what it leaves at the instant of decision depends on the impedance
         behind rxin, which is not the same in the two modes; so the threshold moves between them and the
         trim found under cal leaves a residual in mission mode. The slicer bench (one slicer, its input
         straight behind 50 ohm and 150 fF) cannot see this. This deck is the front end as vupe_rx has it,
         without its deskew line, and gives each slicer's threshold in both modes, at trim code 16 and at
         the code a successive approximation finds under cal, so that the model's bench can take the
         mission-mode residual (residual_v: the threshold at the code found under cal, cal = 0).

The deck (one ngspice process, one thread; every block a transistor subcircuit, no mismatch):
  - in: a DC level vcm + vd behind a kit rppd (the slicer bench's 50 ohm, bench/slicer.sp's rin_w/rin_l)
    into vupe_pad (the transmitter's pad), then channel_15mm (bench/channel.spice; both neighbours held low
    through vupe_txdrv and padded at both ends, as the model's decks hold them) into the front end;
  - the front end (vupe_fe): vupe_rx's own netlist without its deskew line (blocks.derived_level: vupe_pad,
    vupe_refdiv, vupe_rxsw, both vupe_slicer, every wire estimate of vupe_rx but the deskew line's), with
    one change for the measurement: rxsw's ref input is its own port vrefc. The slicers' ref stays on the
    level's vref (its vupe_refdiv); vrefc comes from a second vupe_refdiv on a bench supply vddr, so that
    in calibration rxin sits on vrefc = vddr/2 behind the divider's own impedance (8 kohm, 7.8 pF) and the
    bench can move it: vddr = vdd + 2 vd puts in - ref = vd. rxin's kick then lands on the second
    divider's 7.8 pF instead of the first's (a fraction of a millivolt there either way);
  - cal from a DC source through a kit buffer; trim codes te/to from DC sources through kit buffers;
  - cke and cko: complementary 1 GHz trapezoids (40 ps edges) through kit inverters (sg13g2_inv_2 ->
    sg13g2_inv_4, as the bench's slicer clocks), cke rising at TDCK, cko half a period later; qe and qo on
    the deserialiser's first flops (kit sg13g2_dfrbpq_1) clocked by cke and cko.
Measures (in the deck's .control, one transient a trial from the operating point):
  - threshold of a slicer = in - ref at which its q flips (q = 1 above): bisection on vd from +-SPAN_V to a
    bracket of at most RES_V; a trial clocks both slicers twice and reads each q after its second
    decision (at TPRE before its next rising edge), the first decision at the same input, as the slicer
    bench's bisection reads it. in - ref of a trial is the mean of v(rxin) - v(vref) before the first
    clock edge (the operating point's), so the figure is what the slicer saw, whatever the divider's
    exact ratio. The even and odd slicers share a trial while their brackets agree;
  - the code under cal: successive approximation from the MSB with in = ref (cal = 1), both slicers at
    once, each bit kept if the slicer's second decision is 1 (its threshold is below in and a larger code
    raises it), as the logic's calibration (no noise here, so one decision a trial);
  - order: cal at code 16, mission at code 16, the search, cal at its codes, mission at its codes.
Reduction (reduce_frontend):
  shift_X_cC = thr(mission) - thr(cal) of slicer X at code C (16, or the code found under cal);
  residual_X = thr(mission) at the code found under cal; residual_v = the larger |residual_X|.
A threshold at the edge of its bracket, a missing or non-numeric figure, or a code outside 0..31 fails.
Cost: 5 search trials and four bisections of 7 trials (8 to 9 where the two slicers part), each trial an
operating point and 2.7 ns: 6.0 / 7.2 / 5.1 CPU min at tt / slow / fast (scratch runs, 2026-12-20). With
search=False (the model's block runs, vupe/blocks.py, which take the thresholds at code 16) the deck stops
after the first two bisections.
"""

from __future__ import annotations

import pathlib
import re
import sys

from vupe import blocks, lane

SLICERS = ("e", "o")             # even (on cke, trim te) and odd (on cko, trim to)
MODES = ("cal", "mis")           # cal = 1 (rxin on vrefc through gate B), cal = 0 (rxin from the pad)
CODES = ("c16", "ccal")          # trim code 16, and the code the search finds under cal
SPAN_V = 12.8e-3                 # V: bisection bracket +-SPAN_V about ref (thresholds of -10 .. +2 mV seen,
                                 # scratch runs; one at the bracket's edge fails the run)
RES_V = 0.2e-3                   # V: bisection stops at this bracket (7 trials: 25.6 mV / 2^7)
TPER = 1e-9                      # s: the slicers' clock period
TDCK = 100e-12                   # s: cke's source starts rising (cko's half a period later)
TPRE = 50e-12                    # s: q is read this long before the slicer's next rising source edge
TSTEP = 5e-12                    # s: the transient's print step
TMAX = 10e-12                    # s: largest internal step (the model's decks' figure). No `.option interp`:
                                 # with a largest step above the print step, ngspice's interpolated output
                                 # was wrong here (clk at 3.0 V, op at 6.7 V in a slicer deck whose own
                                 # points were right, scratch run); q is read as the largest sample within
                                 # +-TMAX of its instant, where it is flat, and a window without a point fails


def fe_level(levels: list[str]) -> dict:
    """vupe_rx without its deskew line, with vupe_rxsw's ref input on a port of its own (vrefc): the level
    vupe_fe. Returns derived_level's dict (lines, ports, kept, dropped) and rxin, vref: the vectors of the
    slicers' input and reference in a deck whose instance is xfe."""
    path = blocks._level_path(levels, "vupe_rx.spice")
    lvl = blocks.derived_level(path, "vupe_rx", "vupe_fe", {"vupe_deskew"})
    body = lvl["lines"][1:-1]
    sw = [i for i, ln in enumerate(body) if ln.split()[-1].lower() == "vupe_rxsw"]
    sl = [ln.split() for ln in body if [x for x in ln.split() if "=" not in x][-1].lower() == "vupe_slicer"]
    if len(sl) != 2 or any(len(body[i].split()) != 8 for i in sw):
        raise ValueError(f"{path}: vupe_rx has {len(sl)} vupe_slicer (not 2), or a vupe_rxsw instance that is not "
                         "'name in ref cal out vdd vss cell'")
    rxin, refs = sl[0][1], sl[0][2]
    if any(s[1] != rxin or s[2] != refs for s in sl):
        raise ValueError(f"{path}: the two slicers do not share their in and ref")
    # the data switch drives the slicers' in; a second vupe_rxsw (the reference path, its in on vref) may
    # drive their ref: it stays on the level's vref
    data = [i for i in sw if body[i].split()[4] == rxin]
    if len(data) != 1:
        raise ValueError(f"{path}: {len(data)} vupe_rxsw drive the slicers' input {rxin}, not 1")
    toks = body[data[0]].split()                 # xsw in ref cal out vdd vss vupe_rxsw
    vref = toks[2]
    if refs != vref and not any(body[i].split()[4] == refs and body[i].split()[1] == vref for i in sw):
        raise ValueError(f"{path}: the slicers' ref {refs} is neither rxsw's ref ({vref}) nor a vupe_rxsw's out from it")
    toks[2] = "vrefc"
    body[data[0]] = " ".join(toks)
    ports = lvl["ports"] + ["vrefc"]
    need = ["pad", "cal", *(f"te{b}" for b in range(5)), *(f"to{b}" for b in range(5)), "qe", "qo", "cke", "cko",
            "vdd", "vss", "vrefc"]
    if sorted(ports) != sorted(need):
        raise ValueError(f"{path}: vupe_fe would have the ports {ports}, not {need}")
    lines = [f".subckt vupe_fe {' '.join(ports)}", *body, ".ends vupe_fe"]
    return dict(lvl, lines=lines, ports=ports, rxin=f"v(xfe.{rxin})", vref=f"v(xfe.{refs})")


def _set_codes(var_e: str, var_o: str) -> list[str]:
    """Control lines: the trim sources vteK/vtoK at the bits of the vectors var_e, var_o (vddv or 0)."""
    out = []
    for pin, var in (("te", var_e), ("to", var_o)):
        out += [f"foreach kb 0 1 2 3 4",
                f"  let lvl = vddv*(floor({var}/2^$kb) - 2*floor({var}/2^($kb + 1)))",
                f"  alter v{pin}$kb dc = $&lvl", "end"]
    return out


def _trial(mode: str, var: str) -> list[str]:
    """Control lines: one trial at in - ref = vector `var` (V) in `mode`, trim codes the vectors ce, co;
    leaves qe_t, qo_t (0/1) and d_t (in - ref before the first clock edge, the operating point's, V) in
    the const plot. RXIN and VREF stand for the front end's vectors (write_frontend_deck puts them in).
    Each trial starts with `reset` and sets every source again: an operating point found from the end
    of the previous transient came out wrong in many trials (the pad at -0.92 V, rxin at -0.89 V; scratch
    run, tt), one from the circuit's own start was right. dcok falls to 0 if a trial's in - ref is more
    than 1 mV from the one asked for."""
    if mode == "mis":
        src = ["alter vcal dc = 0", f"let vset = vcm + {var}", "alter vin dc = $&vset",
               "let vset = vddv - 2*e0", "alter vddr dc = $&vset"]
    else:
        src = ["alter vcal dc = $&vddv", "alter vin dc = $&vcm", f"let vset = vddv + 2*({var} - e0)",
               "alter vddr dc = $&vset"]
    return ["reset", *src, *_set_codes("ce", "co"), "tran $&tstep $&tstop $&tzero $&tmaxv",
            "let we = (time gt tse - tmaxv)*(time lt tse + tmaxv)",
            "let wo = (time gt tso - tmaxv)*(time lt tso + tmaxv)",
            "let qe1 = vecmax((v(qe) gt vh)*we)", "let qo1 = vecmax((v(qo) gt vh)*wo)",
            "let rd1 = vecmax(we)*vecmax(wo)",
            "let w0 = time lt t0w", "let d1 = mean((RXIN - VREF)*w0)/mean(w0)",
            "set s_qe = \"$&qe1\"", "set s_qo = \"$&qo1\"", "set s_d = \"$&d1\"", "set s_rd = \"$&rd1\"",
            "destroy all", "setplot const", "let qe_t = $s_qe", "let qo_t = $s_qo", "let d_t = $s_d",
            "let rdok = rdok*$s_rd", f"let dcok = dcok*(abs(d_t - {var}) lt 1m)"]


def _bisection(mode: str, tag: str) -> list[str]:
    """Control lines: both slicers' thresholds in `mode` at the codes set; each bracket [lo, hi] in vd,
    with dlo/dhi the operating point's in - ref at its ends; a trial serves both slicers while their
    midpoints agree. Prints thr_X_{tag}_v and thr_X_{tag}_in_range."""
    L = ["let lo_e = -span", "let hi_e = span", "let lo_o = -span", "let hi_o = span",
         "let dlo_e = -span", "let dhi_e = span", "let dlo_o = -span", "let dhi_o = span",
         "while (hi_e - lo_e gt res) or (hi_o - lo_o gt res)",
         "  let act_e = hi_e - lo_e gt res", "  let act_o = hi_o - lo_o gt res",
         "  let mid_e = (lo_e + hi_e)/2", "  let mid_o = (lo_o + hi_o)/2",
         "  let va = act_e*mid_e + (1 - act_e)*mid_o",
         *("  " + ln for ln in _trial(mode, "va")),
         "  if act_e",
         "    if qe_t gt 0.5", "      let hi_e = mid_e", "      let dhi_e = d_t", "    else",
         "      let lo_e = mid_e", "      let dlo_e = d_t", "    end", "  end",
         "  let shared = act_o*(abs(mid_o - va) lt 1e-12)",
         "  if shared",
         "    if qo_t gt 0.5", "      let hi_o = mid_o", "      let dhi_o = d_t", "    else",
         "      let lo_o = mid_o", "      let dlo_o = d_t", "    end", "  end",
         "  if act_o and (shared eq 0)",
         *("    " + ln for ln in _trial(mode, "mid_o")),
         "    if qo_t gt 0.5", "      let hi_o = mid_o", "      let dhi_o = d_t", "    else",
         "      let lo_o = mid_o", "      let dlo_o = d_t", "    end", "  end", "end"]
    for s in SLICERS:
        L += [f"let thr_{s}_{tag} = (dlo_{s} + dhi_{s})/2",
              f"let inr_{s}_{tag} = (lo_{s} gt -span + 2*res)*(hi_{s} lt span - 2*res)",
              f"echo \"thr_{s}_{tag}_v = $&thr_{s}_{tag}\"", f"echo \"thr_{s}_{tag}_in_range = $&inr_{s}_{tag}\""]
    return L


def write_frontend_deck(path: pathlib.Path, header: str, netlist: str, vdd: float, levels: list[str] = None,
                        span_v: float = None, res_v: float = None, search: bool = True) -> None:
    """The front-end deck (module docstring); prints fe_code_e, fe_code_o, fe_reads_ok, fe_dc_ok and, for X
    in e, o, M in cal, mis and C in c16, ccal: thr_X_M_C_v (V) and thr_X_M_C_in_range (0/1). span_v, res_v:
    the bisection's bracket and resolution (SPAN_V, RES_V unless given). search=False: the thresholds at
    code 16 alone (no search, no fe_code_X, no ccal figures): two bisections, 14 trials or more against 33."""
    span_v = SPAN_V if span_v is None else float(span_v)
    res_v = RES_V if res_v is None else float(res_v)
    if not 0 < res_v < span_v:
        raise ValueError(f"front end: resolution {res_v} V and bracket +-{span_v} V do not make a bisection")
    levels = list(levels or lane.LEVELS)
    fe = fe_level(levels)
    src = blocks._slicer_bench_source()
    chan = [f for f in levels if pathlib.Path(f).name == "channel.spice"]
    if len(chan) != 1:
        raise ValueError(f"no bench/channel.spice among the levels {levels}")
    net = {"pad": "padrx", "cal": "cal", "qe": "qe", "qo": "qo", "cke": "cke", "cko": "cko", "vdd": "vdd",
           "vss": "0", "vrefc": "vrefc"}
    net.update({f"{p}{b}": f"{p}{b}" for p in ("te", "to") for b in range(5)})
    high = TPER / 2 - 40e-12
    L = ["* Vupe front end: both slicers' thresholds with cal = 1 and cal = 0, at trim code 16 and at the code",
         "* found under cal (vupe/frontend.py)",
         *blocks._includes(header, netlist, chan),
         "* ngspice's default linear solver: with KLU, operating points of this deck came out wrong (vrefc at",
         "* 1.91 V from a divider on 1.18 V, the pad at 2.18 V; scratch run, tt), the default solver's were right",
         f".csparam tstep = {TSTEP}", f".csparam tzero = 0", f".csparam tmaxv = {TMAX}",
         f".csparam tstop = {TDCK + 2.6 * TPER}",
         f".csparam tse = {TDCK + 2 * TPER - TPRE}", f".csparam tso = {TDCK + 2.5 * TPER - TPRE}",
         f".csparam t0w = {TDCK}",
         f".csparam span = {span_v}", f".csparam res = {res_v}",
         "", "* ---- Sources ----", f"vdd vdd 0 {vdd}", f"vddb vddb 0 {vdd}", f"vddr vddr 0 {vdd}",
         f"vin vin_s 0 {vdd / 2}", "vcal calr 0 0",
         *[f"v{p}{b} {p}{b}r 0 {vdd if (16 >> b) & 1 else 0}" for p in ("te", "to") for b in range(5)],
         f"vcke ckes 0 pulse(0 {vdd} {TDCK} 40p 40p {high} {TPER})",
         f"vcko ckos 0 pulse(0 {vdd} {TDCK + TPER / 2} 40p 40p {high} {TPER})",
         "", "* ---- Circuit ----",
         "* in: the slicer bench's source resistance (kit rppd, about 50 ohm) into the transmitter's pad,",
         "* the package channel (neighbours quiet), the receiving pad inside the front end",
         f"xrin vin_s padtx 0 rppd w={src['rin_w']} l={src['rin_l']}", "xptx padtx vddb 0 vupe_pad",
         "xch padtx padrx n1tx n1rx n2tx n2rx 0 channel_15mm",
         *blocks._quiet_neighbours("n", [("n1tx", "n1rx"), ("n2tx", "n2rx")]),
         "* the front end: vupe_rx without its deskew line, rxsw's ref on vrefc",
         *fe["lines"], f"xfe {' '.join(net[p] for p in fe['ports'])} vupe_fe",
         "* vrefc: a second vupe_refdiv on the bench supply vddr",
         "xrefc vrefc vddr 0 vupe_refdiv",
         "* cal and the trim codes through kit buffers",
         "xbcal cal calr vddb 0 sg13g2_buf_1",
         *[f"xb{p}{b} {p}{b} {p}{b}r vddb 0 sg13g2_buf_1" for p in ("te", "to") for b in range(5)],
         "* complementary slicer clocks through kit inverters",
         "xcke1 cke1 ckes vddb 0 sg13g2_inv_2", "xcke2 cke cke1 vddb 0 sg13g2_inv_4",
         "xcko1 cko1 ckos vddb 0 sg13g2_inv_2", "xcko2 cko cko1 vddb 0 sg13g2_inv_4",
         "* the deserialiser's first flops",
         "xtrs rstb vddb 0 sg13g2_tiehi",
         "xqef qef cke qe rstb vddb 0 sg13g2_dfrbpq_1", "xqof qof cko qo rstb vddb 0 sg13g2_dfrbpq_1",
         "", "* ---- Analysis ----",
         f".save v(qe) v(qo) v(vdd) {fe['rxin']} {fe['vref']} v(vrefc)",
         ".control", "op",
         f"let vdd0 = v(vdd)", f"let vcm0 = {fe['vref']}", f"let e00 = v(vrefc) - {fe['vref']}",
         "set s_vdd = \"$&vdd0\"", "set s_vcm = \"$&vcm0\"", "set s_e0 = \"$&e00\"",
         "destroy all", "setplot const",
         "let vddv = $s_vdd", "let vcm = $s_vcm", "let e0 = $s_e0", "let vh = vddv/2", "let rdok = 1", "let dcok = 1",
         "let c16 = 16"]
    body = []
    steps = (("cal", "c16"), ("mis", "c16"), ("search", None), ("cal", "ccal"), ("mis", "ccal"))
    for mode, code in (steps if search else steps[:2]):
        if mode == "search":
            body += ["* the code under cal: successive approximation from the MSB, in = ref, both slicers",
                     "alter vcal dc = $&vddv", "let code_e = 0", "let code_o = 0", "let zero = 0",
                     "foreach wb 16 8 4 2 1", "  let ce = code_e + $wb", "  let co = code_o + $wb",
                     *("  " + ln for ln in _trial("cal", "zero")),
                     "  if qe_t gt 0.5", "    let code_e = ce", "  end",
                     "  if qo_t gt 0.5", "    let code_o = co", "  end", "end",
                     "echo \"fe_code_e = $&code_e\"", "echo \"fe_code_o = $&code_o\""]
            continue
        body += [f"* thresholds, {'cal = 1' if mode == 'cal' else 'cal = 0'}, "
                 f"{'trim code 16' if code == 'c16' else 'the codes found under cal'}",
                 *(["let ce = 16", "let co = 16"] if code == "c16" else ["let ce = code_e", "let co = code_o"]),
                 *_bisection(mode, f"{mode}_{code}")]
    body += ["echo \"fe_reads_ok = $&rdok\"", "echo \"fe_dc_ok = $&dcok\""]
    text = "\n".join(L + body).replace("RXIN", fe["rxin"]).replace("VREF", fe["vref"])
    path = pathlib.Path(path)
    path.write_text(text + "\n" + "\n".join(["rusage", "rusage totiter", "quit", ".endc", ".end"]) + "\n")


def figure_names(search: bool = True) -> list[str]:
    """Every figure the deck prints (search=False: the deck of the thresholds at code 16 alone)."""
    codes = CODES if search else CODES[:1]
    return (["fe_code_e", "fe_code_o"] if search else []) + ["fe_reads_ok", "fe_dc_ok"] + [
        f"thr_{s}_{m}_{c}_{k}" for s in SLICERS for m in MODES for c in codes for k in ("v", "in_range")]


def reduce_frontend(text: str, log=print, search: bool = True) -> dict:
    """The deck's log to the thresholds, the shifts between the modes and the mission-mode residual:
        shift[X][C] = thr(X, mission, C) - thr(X, cal, C)      (V; X = e, o; C = c16, ccal)
        residual[X] = thr(X, mission, ccal)                    (V; the trim found under cal, in mission mode)
        residual_v  = max over X of |residual[X]|
    Returns dict(codes {X: code}, thr {X: {M: {C: V}}}, shift, residual, residual_v, shift_v (the larger
    |shift| at ccal)). search=False (the deck of the thresholds at code 16 alone): C = c16 only, codes,
    residual and residual_v None, shift_v the larger |shift| at code 16. ValueError for a missing or
    non-numeric figure, a threshold at the edge of its bracket or a code outside 0..31."""
    f = blocks.parse_figures(text, figure_names(search))
    if f["fe_reads_ok"] != 1:
        raise ValueError("front end: a q reading window held no time point of its transient")
    if f["fe_dc_ok"] != 1:
        raise ValueError("front end: a trial's operating point put in - ref more than 1 mV from the one asked for")
    codes = {} if search else None
    for s in (SLICERS if search else ()):
        c = f[f"fe_code_{s}"]
        if c != int(c) or not 0 <= c <= 31:
            raise ValueError(f"front end: the code found under cal for slicer {s} is {c!r}, not 0..31")
        codes[s] = int(c)
    kept = CODES if search else CODES[:1]
    thr = {s: {m: {} for m in MODES} for s in SLICERS}
    for s in SLICERS:
        for m in MODES:
            for c in kept:
                if f[f"thr_{s}_{m}_{c}_in_range"] != 1:
                    raise ValueError(f"front end: slicer {s}'s threshold ({m}, {c}) is at the edge of its "
                                     "bisection's bracket")
                thr[s][m][c] = f[f"thr_{s}_{m}_{c}_v"]
    shift = {s: {c: thr[s]["mis"][c] - thr[s]["cal"][c] for c in kept} for s in SLICERS}
    residual = {s: thr[s]["mis"]["ccal"] for s in SLICERS} if search else None
    out = dict(codes=codes, thr=thr, shift=shift, residual=residual,
               residual_v=max(abs(v) for v in residual.values()) if search else None,
               shift_v=max((shift[s][kept[-1]] for s in SLICERS), key=abs))
    for s, name in zip(SLICERS, ("even", "odd")):
        found = (f"; code found under cal {codes[s]}: {thr[s]['cal']['ccal'] * 1e3:+.2f} mV (cal = 1), "
                 f"{thr[s]['mis']['ccal'] * 1e3:+.2f} mV (cal = 0, the mission-mode residual), shift "
                 f"{shift[s]['ccal'] * 1e3:+.2f} mV") if search else " (no search)"
        log(f"front end, {name} slicer: threshold at code 16 {thr[s]['cal']['c16'] * 1e3:+.2f} mV (cal = 1), "
            f"{thr[s]['mis']['c16'] * 1e3:+.2f} mV (cal = 0), shift {shift[s]['c16'] * 1e3:+.2f} mV" + found)
    return out


def run_frontend(folder, header: str, netlist: str, vdd: float, corner: str, levels: list[str] = None,
                 log=print, span_v: float = None, res_v: float = None, search: bool = True) -> dict:
    """The front-end deck in folder/frontend (written, simulated, reduced); reduce_frontend's dict with the
    deck's CPU s (key cpu_s). search=False: the thresholds at code 16 alone (write_frontend_deck). A failed
    simulation raises."""
    d = blocks._Deck(pathlib.Path(folder), "frontend")
    write_frontend_deck(d.deck, header, netlist, vdd, levels, span_v, res_v, search)
    r = reduce_frontend(d.run().text, log, search)
    r["cpu_s"] = d.cpu_s
    log(f"front end at {corner}: {d.cpu_s / 60:.2f} CPU min, {d.iterations / 1e3:.1f} thousand Newton iterations")
    return r


def main() -> int:
    header, netlist, workdir, vdd, corner = lane.signoff_env()
    r = run_frontend(workdir, header, netlist, vdd, corner, log=lambda s: print(s, flush=True))
    for s in SLICERS:
        print(f"shift_{s}_mv = {r['shift'][s]['ccal'] * 1e3:.4g}")
        print(f"residual_{s}_mv = {r['residual'][s] * 1e3:.4g}")
    print(f"residual_mv = {r['residual_v'] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
