"""babyscan_tgc_vga: the model of the gain law, the HD2 left by the halves, and the noise density.

Every parameter comes from block runs at one corner (model/blocks.py); nothing is typed
in but the specification's bench (5 pF CMUT, 1 uA peak) and the control points.

Gain law (architecture, decision 3). Each half h (N into OUTP, P into OUTN) is a
two-port from its own IN pin current to its output current, measured alone:
    t0_h(f)   transfer at the low control end (one fixed unit, x = 0)
    t1_h(f)   transfer at the high end (1 + 9 units, x = 1)
    y_h(f)    admittance of its IN pin
The two sensors share IN with the CMUT's 5 pF, so the input current splits as
    s_h(f) = y_h / (y_N + y_P + j w C_in)
and, with the steered fraction x_h(VCTRL) of the nine units,
    G(VCTRL) = s_N (t0_N + (t1_N - t0_N) x_N) - s_P (t0_P + (t1_P - t0_P) x_P)
             = A1 + A9 x       (A1, A9 complex; x_N and x_P agree within 0.002 at the five
                                corners, make datasheet's run of ba32ca0)
x is a small-signal fraction. The DC run gives the steered share of the nine units'
DC current, x_dc = (I(VCTRL) - I(0.3 V)) / (I(1.3 V) - I(0.3 V)). The signal current of
the nine units divides between the steering pair's sides as their transconductances,
so with I9 the nine units' current and g(I) = gm/ID of one steering device at I:
    x = x_dc g(x_dc I9) / (x_dc g(x_dc I9) + (1 - x_dc) g((1 - x_dc) I9))
(in weak inversion g is constant and x = x_dc; in strong inversion x lies nearer 1/2).

TGC mode (architecture, decision 9). The gain DAC sets x_dc = D/4096 as a ratio of unit
currents (the top code 4095 is clamped to x = 1 by END_HI), the same at every corner, and
the steering pair splits the signal as above:
    G(D) = A1 + A9_N x_N(D/4096) + A9_P x_P(D/4096)
with each corner's A1, A9 and steering gm/ID; what the DAC and the pair leave beside this
(the pair's DC split against its replica loads) is what the model bench's TGC check reads.

Supply (design review R21, R27, R28). The converter's V->I pair compares VCTRL with
VREF = VDD/2, a tap of VDD, and its end comparators' taps VL and VH are fractions of VDD
too; its tail comes from IREF. So the law in the middle is a function of VCTRL - VDD/2:
fitted at the corner's supply VDD_fit, at another supply
    x_dc(VCTRL, VDD) = x_dc,fit(VCTRL - (VDD - VDD_fit)/2),
while the ends stay clamped (VCTRL = 0.3 V lies below VL, 1.3 V above VH, at 1.71 to
1.89 V). The halves' transfers are taken as the fit's; the model bench holds this
against the whole VGA run at 1.71 and 1.89 V (row model_gain_vdd).

HD2 (architecture, decision 5). Each half alone, driven by a 5 MHz sine, gives the
phasors of its pin current (P1 at f0, P2 at 2 f0), of v(IN) at 2 f0 (V2) and of its
output (O1, O2). As a weakly non-linear two-port,
    pin:    P2 = y(2f0) V2 + j2 P1^2          j2: the sensor's own second-order current
    output: O2 = t0(2f0) P2 + c2 P1^2         c2: its second-order output coefficient
In the VGA, P1_h = s_h I; the two j2 sources meet at IN, where
    V2 = -(j2_N P1_N^2 + j2_P P1_P^2) / (y_N(2f0) + y_P(2f0) + j 2w C_in),
each half's P2 and O2 follow, and
    HD2 = |O2_N - O2_P| / |t0_N P1_N - t0_P P1_P|.
Equal second-order terms cancel; what is left is set by the N/P gain and phase
mismatch, which hd2_dbc() takes as a factor on the N half's transfers.

Noise density. The VGA's .noise at the two control ends splits the input-referred
noise by block (each instance of vga_top). Each block's power density is taken as a
part that enters like the input current (F_b) and a part that enters at the output
(O_b, output-referred, so divided by the gain):
    S_b(f, G) = F_b(f) + O_b(f) / |G|^2
F_b and O_b solve the two ends (G from the gain law); at any gain,
    i_n(f, G) = sqrt(sum_b S_b(f, G)),
checked against the middle of the control range by model/bench.py.
"""
import json
from dataclasses import asdict, dataclass, field

import numpy as np

C_IN = 5e-12                       # the CMUT's shunt capacitance (specification, bench)
F_GAIN = 1e6                       # gain frequency of the gain rows
F0 = 5e6                           # the HD2 and noise frequency of the rows
CONTROL_POINTS = [0.3, 0.55, 0.8, 1.05, 1.3]   # five control points, V (model_gain row)
HD2_DRIVE = 0.5e-6                 # sine amplitude of each half's HD2 run (model/decks/half.sp)
CODE_FULL = 4096                   # TGC mode: x_dc = D / 4096 (vga_gaindac)
CODE_TOP = 4095                    # the top code, END_HI clamped (x = 1)
TABLE_STEPS_PER_DB = 16            # the pre-distortion table's gain index: 1/16 dB


@dataclass
class Half:
    """One half's block run: complex values are stored as [re, im]."""
    t0: dict                       # {"1m", "5m", "10m"}: output / pin current at x = 0
    t1: dict                       # {"1m", "5m"}: output / pin current at x = 1
    y: dict                        # {"1m", "5m", "10m"}: pin admittance, S
    vctrl: list                    # DC sweep of VCTRL, V
    i_out: list                    # the output's DC current along it, A
    p1: list                       # HD2 run phasors: pin current at f0 and 2 f0,
    p2: list                       # v(IN) at 2 f0, output at f0 and 2 f0
    v2: list
    o1: list
    o2: list

    def c(self, name, key=None):
        value = getattr(self, name) if key is None else getattr(self, name)[key]
        return complex(value[0], value[1])

    def x_dc(self, vctrl):
        """DC steered fraction of the nine units at VCTRL (linear between 10 mV points)."""
        i = np.asarray(self.i_out)
        x = (i - i[0]) / (i[-1] - i[0])
        return np.interp(vctrl, self.vctrl, x)

    def i9(self):
        """DC current of the nine steered units: the output's rise from x = 0 to x = 1."""
        return abs(self.i_out[-1] - self.i_out[0])


@dataclass
class Params:
    corner: str
    n: Half
    p: Half
    steer_id: list                 # steering device: ID, A (rising)
    steer_gmid: list               # and its gm/ID, 1/V
    noise_f: list = field(default_factory=list)     # Hz
    noise_front: dict = field(default_factory=dict)  # block -> F_b(f), input-referred, A^2/Hz
    noise_out: dict = field(default_factory=dict)    # block -> O_b(f), output-referred, A^2/Hz
    vdd: float = 0.0               # the supply of the block runs (V); 0 where not recorded

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        data["n"] = Half(**data["n"])
        data["p"] = Half(**data["p"])
        return cls(**data)


def gm_id(params, current):
    """gm/ID of one steering device at a current, from its block run (log-interpolated)."""
    i = np.asarray(params.steer_id)
    g = np.asarray(params.steer_gmid)
    return np.interp(np.log(np.maximum(current, i[0])), np.log(i), g)


def vctrl_at_fit(params, vctrl, vdd=None):
    """The control voltage at the fit's supply that sets the converter as VCTRL does at
    vdd (None: the fit's own supply): the law is a function of VCTRL - VDD/2."""
    if vdd is None:
        return vctrl
    if not params.vdd > 0:
        raise ValueError("the model's parameters record no supply: the law cannot be moved to another")
    return vctrl - (vdd - params.vdd) / 2


def split(params, half, xd):
    """Small-signal steered fraction of the nine units at a DC fraction xd: the signal
    divides between the steering pair's sides as their transconductances."""
    xd = np.clip(xd, 0.0, 1.0)
    i9 = half.i9()
    on = xd * gm_id(params, xd * i9)
    off = (1 - xd) * gm_id(params, (1 - xd) * i9)
    return on / (on + off)


def x_small_signal(params, half, vctrl, vdd=None):
    """Small-signal steered fraction x of the nine units at VCTRL (and supply vdd)."""
    return split(params, half, half.x_dc(vctrl_at_fit(params, vctrl, vdd)))


def shares(params, key, f):
    """Complex shares (s_N, s_P) of the input current at frequency f (key of the runs)."""
    yn, yp = params.n.c("y", key), params.p.c("y", key)
    total = yn + yp + 2j * np.pi * f * C_IN
    return yn / total, yp / total


FREQUENCY = {"1m": F_GAIN, "5m": F0}


def a1_a9(params, key="1m"):
    """The gain law's complex coefficients at 1 MHz ("1m") or 5 MHz ("5m"):
    G = A1 + A9_N x_N + A9_P x_P."""
    sn, sp = shares(params, key, FREQUENCY[key])
    n, p = params.n, params.p
    a1 = sn * n.c("t0", key) - sp * p.c("t0", key)
    a9n = sn * (n.c("t1", key) - n.c("t0", key))
    a9p = -sp * (p.c("t1", key) - p.c("t0", key))
    return a1, a9n, a9p


def gain(params, vctrl, key="1m", vdd=None):
    """|G|, differential output current over input current, at VCTRL (V), at 1 MHz
    (key "1m", the gain rows' frequency) or 5 MHz ("5m", the echoes' carrier), at the
    supply vdd (None: the block runs' own)."""
    a1, a9n, a9p = a1_a9(params, key)
    xn = x_small_signal(params, params.n, vctrl, vdd)
    xp = x_small_signal(params, params.p, vctrl, vdd)
    return np.abs(a1 + a9n * xn + a9p * xp)


def gain_db(params, vctrl, key="1m", vdd=None):
    return 20 * np.log10(gain(params, vctrl, key, vdd))


def x_dc_tgc(code):
    """TGC mode's DC steered fraction at a DAC code: a ratio of the DAC's unit currents,
    D/4096, the same at every corner; the top code (4095) has END_HI clamp VSM off, x = 1."""
    code = np.asarray(code, dtype=float)
    return np.where(code >= CODE_TOP, 1.0, np.clip(code / CODE_FULL, 0.0, 1.0))


def gain_tgc(params, code, key="1m"):
    """|G| in TGC mode at a DAC code: the law A1 + A9 x with x the steering pair's
    small-signal split of x_dc = D/4096 at this corner (architecture, decision 9)."""
    a1, a9n, a9p = a1_a9(params, key)
    xd = x_dc_tgc(code)
    return np.abs(a1 + a9n * split(params, params.n, xd) + a9p * split(params, params.p, xd))


def gain_tgc_db(params, code, key="1m"):
    return 20 * np.log10(gain_tgc(params, code, key))


def read_table(path):
    """The pre-distortion table (model/tgc_table.py's hex file): code of each gain index."""
    codes = []
    with open(path) as handle:
        for line in handle:
            text = line.split("//")[0].strip()
            if text:
                codes.append(int(text, 16))
    if len(codes) != TABLE_STEPS_PER_DB * 20 + 1:
        raise ValueError(f"{path}: {len(codes)} codes, not {TABLE_STEPS_PER_DB * 20 + 1}")
    return codes


def hd2_dbc(params, i_peak=1e-6, mismatch=1.0):
    """HD2 of the differential output at f0 and the low control end, for an input sine of
    i_peak; mismatch (complex) multiplies the N half's transfers (gain and phase error)."""
    sn, sp = shares(params, "5m", F0)
    halves = []
    for half, share, factor in ((params.n, sn, mismatch), (params.p, sp, 1.0)):
        p1 = half.c("p1")
        j2 = (half.c("p2") - half.c("y", "10m") * half.c("v2")) / p1 ** 2
        c2 = (half.c("o2") - half.c("t0", "10m") * half.c("p2")) / p1 ** 2
        halves.append(dict(p1=share * i_peak, j2=j2, c2=c2 * factor,
                           t_f0=half.c("t0", "5m") * factor, t_2f0=half.c("t0", "10m") * factor,
                           y2=half.c("y", "10m")))
    y_node = sum(h["y2"] for h in halves) + 2j * np.pi * 2 * F0 * C_IN
    v2 = -sum(h["j2"] * h["p1"] ** 2 for h in halves) / y_node
    o1, o2 = [], []
    for h in halves:
        p2 = h["y2"] * v2 + h["j2"] * h["p1"] ** 2
        o1.append(h["t_f0"] * h["p1"])
        o2.append(h["t_2f0"] * p2 + h["c2"] * h["p1"] ** 2)
    return 20 * np.log10(abs(o2[0] - o2[1]) / abs(o1[0] - o1[1]))


def hd2_half_dbc(half):
    """HD2 of one half's own output in its block run (one sensor alone)."""
    return 20 * np.log10(abs(half.c("o2")) / abs(half.c("o1")))


def noise_split(s_low, s_high, g_low, g_high):
    """(F, O) of one block from its input-referred power densities at the two ends,
    where the VGA's gain magnitudes are g_low and g_high: S = F + O / |G|^2."""
    s_low, s_high = np.asarray(s_low), np.asarray(s_high)
    front = (s_high * g_high ** 2 - s_low * g_low ** 2) / (g_high ** 2 - g_low ** 2)
    out = (s_low - front) * g_low ** 2
    return front, out


def noise_in(params, vctrl, f=F0):
    """Input-referred noise density (A/rtHz) at VCTRL and frequency f (Hz)."""
    return noise_at_gain(params, gain(params, vctrl), f)


def noise_at_gain(params, g, f=F0):
    """Input-referred noise density (A/rtHz) where the gain magnitude (1 MHz) is g: the
    same split serves TGC mode, whose control path's noise is common to both outputs
    (architecture, decision 11)."""
    g2 = np.asarray(g) ** 2
    total = 0.0
    for block in params.noise_front:
        front = np.interp(f, params.noise_f, params.noise_front[block])
        out = np.interp(f, params.noise_f, params.noise_out[block])
        total = total + front + out / g2
    return np.sqrt(total)
