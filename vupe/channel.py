"""The bench's package channel: S-parameters of the 15 mm RLGC ladder, a scikit-rf fit, pulse responses.

What this computes, and how:
  (a) S-parameters of channel_15mm (bench/channel.spice) by cascading, in NumPy, the same 1 mm pi
      sections whose values the netlist holds as .params (read from that file, not retyped here).
      ngspice's ac analysis of the netlist itself is the check: `ngspice_s` runs it and the tests
      compare the two at 1 GHz (and main() prints the worst difference over 0..20 GHz).
  (b) A scikit-rf vector fit of the victim's S21 with the front delay taken out, written as a
      subcircuit with write_spice_subcircuit_s and a lossless T line (rel=10) behind it, under
      build/channel/ (never committed). The fitted two-port is matched (S11 = S22 = 0, S12 = S21):
      it reproduces the transfer between 50 ohm ports only, not the ladder's reflections.
  (c) Pulse responses, all between 50 ohm ports (50 ohm source, 50 ohm load at vout, every neighbour
      port 50 ohm), so that the three come from the same S21: a 500 ps pulse (50 % width) with 50 ps
      linear edges and 1 V open-circuit amplitude, through ngspice transients of the ladder and of the
      fit, and by inverse FFT of S21: vout(f) = S21(f)/2 * vs(f).
  (d) docs/channel_loss.png: |S21| and the far-end coupling in dB against frequency.

Port order of every S matrix here: 0 vin, 1 n1in, 2 n2in, 3 vout, 4 n1out, 5 n2out (near ends first).
Run from the project root: python3 -m vupe.channel
"""
from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CHANNEL_SPICE = Path("bench/channel.spice")
BUILD = Path("build/channel")
PLOT = Path("docs/channel_loss.png")

N_SECTIONS = 15                     # 1 mm pi sections in channel_15mm
Z0 = 50.0                           # port reference impedance, ohm
PORTS = ("vin", "n1in", "n2in", "vout", "n1out", "n2out")
VIN, N1IN, N2IN, VOUT, N1OUT, N2OUT = range(6)

F_NYQ = 1e9                         # Nyquist frequency of 2 Gb/s, Hz
F_MAX = 20e9                        # top of the sweeps and of the fit, Hz
DF = 25e6                           # frequency step, Hz: the IFFT window is 1/DF = 40 ns
PULSE_WIDTH = 500e-12               # pulse width at 50 %, s (one UI)
PULSE_EDGE = 50e-12                 # 0..100 % edge time, s
PULSE_DELAY = 100e-12               # start of the rising edge, s
T_STOP = 6e-9                       # end of the transients, s
T_STEP = 1e-12                      # transient step and comparison grid, s


class ChannelError(RuntimeError):
    """A channel input (netlist, ngspice output) is missing, garbled or inconsistent."""


# ---------------------------------------------------------------------------------------------
# The section values, read from the netlist
# ---------------------------------------------------------------------------------------------

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix: '0.32n' -> 3.2e-10, '663k' -> 6.63e5."""
    m = _NUMBER.match(text.strip().lower())
    if not m:
        raise ChannelError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


@dataclass(frozen=True)
class Section:
    """One millimetre of one trace and its coupling (values of bench/channel.spice)."""
    r0: float                       # DC resistance, ohm
    l0: float                       # external inductance, H (the coupled part)
    k: float                        # inductive coupling coefficient of L0 to each neighbour
    rs: tuple[float, ...]           # skin-effect branch resistances, ohm
    ls: tuple[float, ...]           # skin-effect branch inductances, H
    cinf: float                     # high-frequency capacitance to gnd, F
    cd: float                       # capacitance of each dielectric (Debye) branch, F
    rd: tuple[float, ...]           # resistance of each dielectric branch, ohm
    cm: float                       # mutual capacitance to each neighbour, F

    @property
    def c_total(self) -> float:
        """Low-frequency capacitance of one trace, F: Cinf + sum(Cd) + 2 Cm."""
        return self.cinf + len(self.rd) * self.cd + 2 * self.cm


PARAM_NAMES = ("ch_r0", "ch_l0", "ch_k", "ch_rs1", "ch_ls1", "ch_rs2", "ch_ls2", "ch_rs3",
               "ch_ls3", "ch_cinf", "ch_cm", "ch_cd", "ch_rd1", "ch_rd2", "ch_rd3", "ch_rd4")


def read_section(path: Path = CHANNEL_SPICE) -> Section:
    """Read the ch_ .params of the netlist; raise ChannelError if one is missing or not a number,
    or if channel_15mm does not hold N_SECTIONS series sections."""
    text = Path(path).read_text()           # FileNotFoundError if missing
    params: dict[str, float] = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                params[name.lower()] = spice_number(value)
    missing = [n for n in PARAM_NAMES if n not in params]
    if missing:
        raise ChannelError(f"{path}: missing .param {', '.join(missing)}")
    body = re.search(r"^\.subckt\s+channel_15mm\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise ChannelError(f"{path}: no .subckt channel_15mm")
    n_series = len(re.findall(r"^x\w*\s.*\bchannel_ser1mm\s*$", body.group(1), re.M | re.I))
    if n_series != N_SECTIONS:
        raise ChannelError(f"{path}: channel_15mm has {n_series} series sections, not {N_SECTIONS}")
    p = params
    sec = Section(r0=p["ch_r0"], l0=p["ch_l0"], k=p["ch_k"],
                  rs=(p["ch_rs1"], p["ch_rs2"], p["ch_rs3"]),
                  ls=(p["ch_ls1"], p["ch_ls2"], p["ch_ls3"]),
                  cinf=p["ch_cinf"], cm=p["ch_cm"], cd=p["ch_cd"],
                  rd=(p["ch_rd1"], p["ch_rd2"], p["ch_rd3"], p["ch_rd4"]))
    if not all(v > 0 for v in (sec.r0, sec.l0, sec.cinf, sec.cm, sec.cd, *sec.rs, *sec.ls, *sec.rd)) \
            or not 0 <= sec.k < 0.5:
        raise ChannelError(f"{path}: a section value is out of range: {sec}")
    return sec


# ---------------------------------------------------------------------------------------------
# (a) S-parameters by cascading the sections
# ---------------------------------------------------------------------------------------------

def series_z(sec: Section, f: np.ndarray) -> np.ndarray:
    """Series impedance matrix of one section, (nf, 3, 3), ohm; order victim, n1, n2."""
    w = 2 * np.pi * np.asarray(f, float)
    jw = 1j * w
    z = sec.r0 + jw * sec.l0                                    # R0 + j w L0
    for r, l in zip(sec.rs, sec.ls):
        z = z + r * jw * l / (r + jw * l)                       # + R_k || j w L_k
    zm = jw * sec.k * sec.l0                                    # j w M, M = K L0
    out = np.zeros((w.size, 3, 3), complex)
    out[:, 0, 0] = out[:, 1, 1] = out[:, 2, 2] = z
    out[:, 0, 1] = out[:, 1, 0] = out[:, 0, 2] = out[:, 2, 0] = zm
    return out


def shunt_y(sec: Section, f: np.ndarray, ks: float = 1.0) -> np.ndarray:
    """Shunt admittance matrix (nodal) of one section's shunt set, (nf, 3, 3), S.
    ks = 0.5 for the half sets at the ends."""
    w = 2 * np.pi * np.asarray(f, float)
    jw = 1j * w
    yg = jw * sec.cinf * ks                                     # j w Cinf
    for rd in sec.rd:
        yg = yg + jw * sec.cd * ks / (1 + jw * rd * sec.cd)     # + 1/(Rd + 1/(j w Cd))
    ym = jw * sec.cm * ks                                       # j w Cm
    out = np.zeros((w.size, 3, 3), complex)
    out[:, 0, 0] = yg + 2 * ym                                  # victim: Cm to n1 and to n2
    out[:, 1, 1] = out[:, 2, 2] = yg + 2 * ym                   # neighbour: Cm to victim, Cm outer
    out[:, 0, 1] = out[:, 1, 0] = out[:, 0, 2] = out[:, 2, 0] = -ym
    return out


def _abcd_series(z: np.ndarray) -> np.ndarray:
    n = z.shape[-1]
    t = np.zeros(z.shape[:-2] + (2 * n, 2 * n), complex)
    t[..., :n, :n] = t[..., n:, n:] = np.eye(n)
    t[..., :n, n:] = z                                          # [[I, Z], [0, I]]
    return t


def _abcd_shunt(y: np.ndarray) -> np.ndarray:
    n = y.shape[-1]
    t = np.zeros(y.shape[:-2] + (2 * n, 2 * n), complex)
    t[..., :n, :n] = t[..., n:, n:] = np.eye(n)
    t[..., n:, :n] = y                                          # [[I, 0], [Y, I]]
    return t


def abcd_to_y(t: np.ndarray) -> np.ndarray:
    """Chain matrix [V1; I1] = [[A, B], [C, D]] [V2; I2out] to the admittance matrix of the ports
    (near ends, then far ends), currents into the ports:
    Y11 = D B^-1, Y12 = C - D B^-1 A, Y21 = -B^-1, Y22 = B^-1 A."""
    n = t.shape[-1] // 2
    a, b, c, d = t[..., :n, :n], t[..., :n, n:], t[..., n:, :n], t[..., n:, n:]
    bi = np.linalg.inv(b)
    y = np.zeros_like(t)
    y[..., :n, :n] = d @ bi
    y[..., :n, n:] = c - d @ bi @ a
    y[..., n:, :n] = -bi
    y[..., n:, n:] = bi @ a
    return y


def y_to_s(y: np.ndarray, z0: float = Z0) -> np.ndarray:
    """S = (I - z0 Y)(I + z0 Y)^-1 for one real reference impedance on every port."""
    i = np.eye(y.shape[-1])
    return (i - z0 * y) @ np.linalg.inv(i + z0 * y)


def ladder_s(sec: Section, f: np.ndarray, n_sections: int = N_SECTIONS) -> np.ndarray:
    """S matrix (nf, 6, 6) of the ladder: a half shunt set, then n x (series set, shunt set), the
    last shunt set half, exactly as channel_15mm is built; chain matrices multiplied in order."""
    half = _abcd_shunt(shunt_y(sec, f, 0.5))
    full = _abcd_shunt(shunt_y(sec, f, 1.0))
    ser = _abcd_series(series_z(sec, f))
    t = half
    for i in range(n_sections):
        t = t @ ser @ (half if i == n_sections - 1 else full)
    return y_to_s(abcd_to_y(t))


def two_port_s(z_series: complex | np.ndarray, y_shunt: complex | np.ndarray,
               f: np.ndarray) -> np.ndarray:
    """S (nf, 2, 2) of one L section (series z, then shunt y to ground), single line: the
    cascade code above on a 1-line case, used by the known-answer tests."""
    nf = np.asarray(f).size
    z = np.broadcast_to(np.asarray(z_series, complex), (nf,)).reshape(nf, 1, 1)
    y = np.broadcast_to(np.asarray(y_shunt, complex), (nf,)).reshape(nf, 1, 1)
    return y_to_s(abcd_to_y(_abcd_series(z) @ _abcd_shunt(y)))


def stronger_fext_db(s_f: np.ndarray) -> float:
    """Far-end coupling at one frequency, the stronger neighbour: max over n1in, n2in of
    20 log10 |S(vout, n_in)|, dB (s_f: one 6x6 S matrix)."""
    return float(max(db(s_f[VOUT, N1IN]), db(s_f[VOUT, N2IN])))


def s_to_y(s: np.ndarray, z0: float = Z0) -> np.ndarray:
    """Y = (I - S)(I + S)^-1 / z0, the inverse of y_to_s."""
    i = np.eye(s.shape[-1])
    return (i - s) @ np.linalg.inv(i + s) / z0


def lane_view(s: np.ndarray, f: np.ndarray, r_src: float = Z0, c_pad: float = 150e-15,
              drive: int = VIN) -> np.ndarray:
    """V(port)/Vs for every port (nf, 6) with the lane's ends instead of 50 ohm ports: a source
    Vs behind r_src at `drive`, r_src at the other near ends (quiet source-terminated drivers),
    c_pad at every port and no resistor at the far ends (unterminated receivers). Ideal c_pad:
    an estimate for the lane designer, not the kit's pad.
    Raises ValueError unless s is (nf, 6, 6) and finite for the nf frequencies f, drive is a near
    end, r_src > 0 and c_pad >= 0."""
    f = np.asarray(f, float)
    s = np.asarray(s, complex)
    if f.ndim != 1 or s.shape != (f.size, 6, 6) or not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError(f"lane_view needs S (nf, 6, 6) for nf frequencies, got S {s.shape} and f {f.shape}")
    if drive not in (VIN, N1IN, N2IN) or not r_src > 0 or not c_pad >= 0:
        raise ValueError(f"lane_view: drive {drive!r} must be a near end (0..2), r_src {r_src!r} > 0, "
                         f"c_pad {c_pad!r} >= 0")
    w = 2 * np.pi * f
    y = s_to_y(s).copy()
    for p in range(6):
        y[:, p, p] += 1j * w * c_pad + (1 / r_src if p in (VIN, N1IN, N2IN) else 0)
    i_in = np.zeros((w.size, 6, 1), complex)
    i_in[:, drive, 0] = 1 / r_src                               # Norton: Vs = 1 V behind r_src
    return np.linalg.solve(y, i_in)[..., 0]


def frequencies(f_max: float = F_MAX, df: float = DF) -> np.ndarray:
    """0, df, 2 df, ... f_max, Hz."""
    return np.arange(int(round(f_max / df)) + 1) * df


def delay_hf(sec: Section, n_sections: int = N_SECTIONS) -> float:
    """Front (high-frequency) delay of the victim, s: N sqrt(L0 C_hf), C_hf = Cinf + 2 Cm.
    Above the skin corners only L0 is left; above the dielectric corners only Cinf."""
    return n_sections * math.sqrt(sec.l0 * (sec.cinf + 2 * sec.cm))


def db(x: np.ndarray) -> np.ndarray:
    """20 log10 |x|; -inf for 0 (the coupling at DC)."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


# ---------------------------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------------------------

def run_ngspice(deck: str, folder: Path, name: str) -> Path:
    """Run one batch deck in its own folder, single-threaded; raise ChannelError on failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.M | re.I):
        raise ChannelError(f"ngspice failed on {folder / name}.sp (see {name}.log)")
    return folder


def read_wrdata(path: Path, n_vectors: int, complex_data: bool) -> tuple[np.ndarray, np.ndarray]:
    """Read an ngspice wrdata file: per vector a scale column then one (real) or two (re, im)
    value columns. Return (scale, values[n_vectors, n]); raise ChannelError if garbled."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"missing ngspice output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise ChannelError(f"garbled ngspice output {path}: {err}") from None
    per = 3 if complex_data else 2
    if data.shape[0] < 2 or data.shape[1] != per * n_vectors or not np.all(np.isfinite(data)):
        raise ChannelError(f"garbled ngspice output {path}: shape {data.shape}, "
                           f"expected {per * n_vectors} columns")
    scale = data[:, 0]
    if not np.all(np.diff(scale) > 0):
        raise ChannelError(f"garbled ngspice output {path}: scale not increasing")
    cols = [data[:, per * i + 1] + (1j * data[:, per * i + 2] if complex_data else 0)
            for i in range(n_vectors)]
    return scale, np.array(cols)


def _terminations(driven: str, prefix: str = "") -> list[str]:
    """50 ohm at every port; at the driven port a 1 V ac source behind 50 ohm."""
    lines = []
    for p in ("vin", "vout", "n1in", "n1out", "n2in", "n2out"):
        if p == driven:
            lines += [f"vs{prefix} {prefix}src 0 dc 0 ac 1", f"rs{prefix} {prefix}src {prefix}{p} {Z0:g}"]
        else:
            lines.append(f"rt{prefix}{p} {prefix}{p} 0 {Z0:g}")
    return lines


def ngspice_s(channel: Path = CHANNEL_SPICE, f: np.ndarray | None = None,
              folder: Path = BUILD / "ac") -> tuple[np.ndarray, np.ndarray]:
    """Columns vin, n1in, n2in of the ladder's S matrix from ngspice ac of the netlist:
    S[j, i] = 2 V(port j) / Vs - delta_ij, the source (Vs = 1 V ac behind 50 ohm) at port i.
    Returns (f, S (nf, 6, 3))."""
    f = frequencies() if f is None else np.asarray(f, float)
    if f.size < 2 or np.any(np.diff(f) <= 0) or not np.allclose(np.diff(f), f[1] - f[0]):
        raise ChannelError("ngspice_s needs a linear frequency grid")
    lines = ["channel ac: the ladder driven at each near end in turn, all ports 50 ohm",
             f".include {Path(channel).resolve()}"]
    drive = {"a": "vin", "b": "n1in", "c": "n2in"}
    for px, port in drive.items():
        lines += _terminations(port, px)
        lines.append(f"x{px} {px}vin {px}vout {px}n1in {px}n1out {px}n2in {px}n2out 0 channel_15mm")
    order = ("vin", "n1in", "n2in", "vout", "n1out", "n2out")
    vecs = " ".join(f"v({px}{p})" for px in drive for p in order)
    lines += [f".ac lin {f.size} {f[0]:.9g} {f[-1]:.9g}", ".control", "run",
              f"wrdata s_ac.txt {vecs}", ".endc", ".end", ""]
    run_ngspice("\n".join(lines), folder, "ac")
    fs, v = read_wrdata(Path(folder) / "s_ac.txt", 18, complex_data=True)
    if fs.size != f.size or not np.allclose(fs, f, rtol=1e-6, atol=1.0):
        raise ChannelError("ngspice ac returned other frequencies than asked")
    s = np.zeros((f.size, 6, 3), complex)
    for i in range(3):
        for j in range(6):
            s[:, j, i] = 2 * v[6 * i + j] - (1 if i == j else 0)    # S_ji = 2 V_j / Vs - delta_ij
    return f, s


PULSE = (f"pulse(0 1 {PULSE_DELAY:.6g} {PULSE_EDGE:.6g} {PULSE_EDGE:.6g} "
         f"{PULSE_WIDTH - PULSE_EDGE:.6g} 1)")                  # 50 % width = pw + edge


def ngspice_pulse(lines_circuit: list[str], folder: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    """Transient of a circuit driven by `vs src 0 PULSE`, vout loaded as the circuit says;
    returns (t, v(vout)) on the T_STEP grid."""
    lines = [f"channel pulse response: {name}", f"vs src 0 {PULSE}", *lines_circuit,
             f".tran {T_STEP:.6g} {T_STOP:.6g} 0 {T_STEP:.6g}", ".control", "run",
             "linearize v(vout)", "wrdata pulse.txt v(vout)", ".endc", ".end", ""]
    run_ngspice("\n".join(lines), folder, name)
    t, v = read_wrdata(Path(folder) / "pulse.txt", 1, complex_data=False)
    grid = np.arange(0, T_STOP + T_STEP / 2, T_STEP)
    return grid, np.interp(grid, t, v[0].real)


def ladder_pulse(channel: Path = CHANNEL_SPICE, folder: Path = BUILD / "tran_ladder"):
    """Pulse response of the ladder between 50 ohm ports (neighbours terminated 50 ohm both ends)."""
    c = [f".include {Path(channel).resolve()}", f"rs src vin {Z0:g}", f"rl vout 0 {Z0:g}",
         *(f"rt{p} {p} 0 {Z0:g}" for p in ("n1in", "n1out", "n2in", "n2out")),
         "x1 vin vout n1in n1out n2in n2out 0 channel_15mm"]
    return ngspice_pulse(c, folder, "ladder")


def fit_pulse(fit_spice: Path, folder: Path = BUILD / "tran_fit"):
    """Pulse response of the fitted model (fit + T line) between 50 ohm ports."""
    c = [f".include {Path(fit_spice).resolve()}", f"rs src vin {Z0:g}", f"rl vout 0 {Z0:g}",
         "x1 vin vout channel_fit"]
    return ngspice_pulse(c, folder, "fit")


# ---------------------------------------------------------------------------------------------
# (c) Pulse response by inverse FFT of S21
# ---------------------------------------------------------------------------------------------

def pulse_spectrum(f: np.ndarray, width: float = PULSE_WIDTH, edge: float = PULSE_EDGE,
                   start: float = PULSE_DELAY) -> np.ndarray:
    """Fourier transform (V s) of a 1 V trapezoid: width at 50 %, linear edges of `edge`, rising
    from `start`. It is a rect(width) convolved with a rect(edge)/edge, centred at start + edge/2
    + width/2: Vs(f) = width sinc(f width) sinc(f edge) exp(-j 2 pi f t_c)."""
    f = np.asarray(f, float)
    t_c = start + edge / 2 + width / 2
    return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * t_c)


def trapezoid(t: np.ndarray, width: float = PULSE_WIDTH, edge: float = PULSE_EDGE,
              start: float = PULSE_DELAY) -> np.ndarray:
    """The same 1 V trapezoid in time."""
    ramp = lambda x: np.clip(x / edge, 0.0, 1.0)                # noqa: E731
    return ramp(t - start) - ramp(t - start - width)


def pulse_from_s21(f: np.ndarray, s21: np.ndarray, t: np.ndarray, width: float = PULSE_WIDTH,
                   edge: float = PULSE_EDGE, start: float = PULSE_DELAY) -> np.ndarray:
    """v(vout) for the 1 V pulse from 50 ohm into 50 ohm: vout(f) = S21(f)/2 Vs(f), inverse FFT.
    f must be 0, df, 2 df, ...; the spectrum is zero above f[-1]; the window is 1/df. Samples
    v(n dt) = irfft(V)[n] / dt on a grid of dt = 1/(2 f_top), interpolated onto t."""
    f = np.asarray(f, float)
    df = f[1] - f[0]
    if f[0] != 0 or not np.allclose(np.diff(f), df):
        raise ValueError("pulse_from_s21 needs f = 0, df, 2 df, ...")
    spec = s21 / 2 * pulse_spectrum(f, width, edge, start)
    n_fft = 8 * 2 * (f.size - 1)                                # zero-padded: dt = 1/(16 f_max)
    dt = 1 / (n_fft * df)
    v = np.fft.irfft(spec, n=n_fft) / dt
    tt = np.arange(n_fft) * dt
    return np.interp(t, tt, v)


def delay_50(f: np.ndarray, h: np.ndarray) -> float:
    """50 % step delay, s, of a transfer h = v(out)/Vs (0, df, ... grid): an 8 ns step by inverse FFT
    (the pulse code with S21 = 2 h), first crossing of h(0)/2, less the source's 50 % time.
    The crossing is the first T_STEP grid point above it: the answer is late by up to T_STEP.
    Raises ValueError unless h is 1-D, finite and one value a frequency of f."""
    h = np.asarray(h, complex)
    if h.ndim != 1 or h.size != np.asarray(f).size or not np.all(np.isfinite(h)):
        raise ValueError(f"delay_50 needs one finite h a frequency, got h {h.shape} for f {np.shape(f)}")
    t = np.arange(0, 10e-9, T_STEP)
    v = pulse_from_s21(f, 2 * h, t, width=8e-9)
    above = np.nonzero(v > 0.5 * h[0].real)[0]
    if above.size == 0:
        raise ChannelError("step never reaches 50 %")
    return float(t[above[0]] - (PULSE_DELAY + PULSE_EDGE / 2))


# ---------------------------------------------------------------------------------------------
# (b) Vector fit of S21 with the delay taken out
# ---------------------------------------------------------------------------------------------

@dataclass
class Fit:
    tau: float                      # delay taken out and put back as a T line, s
    vf: object                      # skrf VectorFitting
    spice: Path                     # channel_fit subcircuit (fit + T line)
    rms_error: float                # rms |S21_fit - S21| over the fitted band
    passive: bool
    n_poles: int

    def s21(self, f: np.ndarray) -> np.ndarray:
        """The fitted S21 with the delay put back."""
        return self.vf.get_model_response(1, 0, np.asarray(f, float)) * \
            np.exp(-2j * np.pi * np.asarray(f, float) * self.tau)


def fit_s21(f: np.ndarray, s21: np.ndarray, tau: float, folder: Path = BUILD) -> Fit:
    """Vector fit (scikit-rf) of a matched reciprocal two-port carrying S21 exp(+j w tau);
    DC not enforced (fits with DC enforcement failed or did not converge here). Writes
    folder/channel_fit_core.spice (write_spice_subcircuit_s) and folder/channel_fit.spice:
    .subckt channel_fit vin vout = the core, then a 50 ohm T line of delay tau (rel=10)."""
    import skrf
    from skrf.vectorFitting import VectorFitting

    f = np.asarray(f, float)
    s21d = s21 * np.exp(2j * np.pi * f * tau)                   # delay taken out
    s = np.zeros((f.size, 2, 2), complex)
    s[:, 1, 0] = s[:, 0, 1] = s21d
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=Z0,
                       name="channel_15mm_s21")
    vf = VectorFitting(net)
    vf.auto_fit(enforce_dc=False)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    core = folder / "channel_fit_core.spice"
    vf.write_spice_subcircuit_s(str(core), fitted_model_name="channel_fit_core")
    wrapper = folder / "channel_fit.spice"
    wrapper.write_text(
        "* channel_fit: scikit-rf vector fit of channel_15mm's victim S21 (delay taken out)\n"
        f"* followed by a lossless 50 ohm T line of the delay taken out, {tau * 1e12:.2f} ps.\n"
        "* Matched two-port (S11 = S22 = 0): valid between 50 ohm ports only. Generated by\n"
        "* python3 -m vupe.channel; not committed.\n"
        f".include {core.resolve()}\n"
        ".subckt channel_fit vin vout\n"
        "xcore vin mid channel_fit_core\n"
        f"tdel mid 0 vout 0 z0={Z0:g} td={tau:.6e} rel=10\n"
        ".ends channel_fit\n")
    model = vf.get_model_response(1, 0, f)
    rms = float(np.sqrt(np.mean(np.abs(model - s21d) ** 2)))
    return Fit(tau=tau, vf=vf, spice=wrapper, rms_error=rms, passive=bool(vf.is_passive()),
               n_poles=int(len(vf.poles)))


# ---------------------------------------------------------------------------------------------
# (d) Plot and main
# ---------------------------------------------------------------------------------------------

def plot(f: np.ndarray, s: np.ndarray, fit: Fit | None, path: Path = PLOT) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    g = f / 1e9
    ax.plot(g, db(s[:, VOUT, VIN]), "k", label="S21 victim (ladder)")
    if fit is not None:
        ax.plot(g, db(fit.s21(f)), "c--", label=f"S21 vector fit ({fit.n_poles} poles) + T line")
    ax.plot(g, db(s[:, VOUT, N1IN]), "r", label="FEXT n1in -> vout")
    ax.plot(g, db(s[:, VOUT, N2IN]), "m:", label="FEXT n2in -> vout")
    ax.plot(g, db(s[:, VIN, N1IN]), color="0.6", lw=0.8, label="NEXT n1in -> vin")
    ax.axvline(F_NYQ / 1e9, color="0.8", lw=0.8)
    ax.set_xlim(0, g[-1])
    ax.set_ylim(-70, 0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB, 50 ohm ports")
    ax.set_title("channel_15mm RLGC ladder: NumPy cascade of bench/channel.spice\n"
                 "and scikit-rf fit (python3 -m vupe.channel)", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def main() -> int:
    sec = read_section()
    f = frequencies()
    s = ladder_s(sec, f)
    s21 = s[:, VOUT, VIN]
    at = lambda x, fq: x[int(round(fq / DF))]                   # noqa: E731

    print("channel_15mm (bench/channel.spice), NumPy cascade of its 15 sections, 50 ohm ports")
    print(f"  DC resistance (victim, 15 mm) = {N_SECTIONS * sec.r0:.1f} ohm")
    print(f"  low-frequency capacitance     = {N_SECTIONS * sec.c_total * 1e12:.3f} pF "
          f"(to gnd {N_SECTIONS * (sec.c_total - 2 * sec.cm) * 1e12:.3f} pF, "
          f"to each neighbour {N_SECTIONS * sec.cm * 1e12:.3f} pF)")
    print(f"  front delay N sqrt(L0 C_hf)   = {delay_hf(sec) * 1e12:.1f} ps")
    for fq in (0.0, 0.5e9, 1e9, 2e9, 5e9, 10e9):
        print(f"  S21 at {fq / 1e9:4.1f} GHz = {db(at(s21, fq)):7.2f} dB, "
              f"{np.degrees(np.angle(at(s21, fq))):8.1f} deg;  FEXT n1 {db(at(s[:, VOUT, N1IN], fq)):7.2f}"
              f" dB, n2 {db(at(s[:, VOUT, N2IN], fq)):7.2f} dB;  NEXT {db(at(s[:, VIN, N1IN], fq)):7.2f} dB")
    loss_db = -db(at(s21, F_NYQ))
    print(f"  loss_db = {loss_db:.3f}   fext_db = {stronger_fext_db(at(s, F_NYQ)):.3f}   (NumPy)")
    lv = lane_view(s, f)
    lx = lane_view(s, f, drive=N1IN)
    print(f"  50 % step delay: {delay_50(f, s21 / 2) * 1e12:.0f} ps between 50 ohm ports, "
          f"{delay_50(f, lv[:, VOUT]) * 1e12:.0f} ps in the lane view")
    for fq in (0.5e9, 1e9, 2e9):
        print(f"  lane view (50 ohm source, 150 fF at each end, open far end) at {fq / 1e9:3.1f} GHz: "
              f"vout/Vs = {db(at(lv[:, VOUT], fq)):6.2f} dB, {np.degrees(np.angle(at(lv[:, VOUT], fq))):7.1f}"
              f" deg; FEXT n1 {db(at(lx[:, VOUT], fq)):6.2f} dB")

    fa, sa = ngspice_s(f=f)
    diff = np.max(np.abs(sa - s[:, :, :3]))
    print(f"  ngspice ac of the netlist: loss_db = {-db(at(sa[:, VOUT, 0], F_NYQ)):.3f}, worst |S| "
          f"difference to NumPy over 0..{F_MAX / 1e9:.0f} GHz = {diff:.2e}")

    tau = delay_hf(sec)
    fit = fit_s21(f, s21, tau)
    print(f"  vector fit: {fit.n_poles} poles, delay out {tau * 1e12:.1f} ps, rms error "
          f"{fit.rms_error:.2e}, passive {fit.passive}; model {fit.spice}")

    t, v_ladder = ladder_pulse()
    _, v_fit = fit_pulse(fit.spice)
    v_ifft = pulse_from_s21(f, s21, t)
    peak = np.max(np.abs(v_ifft))
    print(f"  pulse 500 ps, 50 ps edges, 1 V from 50 ohm into 50 ohm: IFFT peak {peak * 1e3:.1f} mV "
          f"at {t[np.argmax(v_ifft)] * 1e12:.0f} ps (pulse starts at {PULSE_DELAY * 1e12:.0f} ps)")
    print(f"    ladder (ngspice) - IFFT: max {np.max(np.abs(v_ladder - v_ifft)) / peak * 100:.2f} % "
          f"of peak; fit (ngspice) - IFFT: max {np.max(np.abs(v_fit - v_ifft)) / peak * 100:.2f} %")
    print(f"  plot: {plot(f, s, fit)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
