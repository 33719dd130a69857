# ---------------------------------------------------------------------------
# model.py: Verilog-A model, its fit and its sessions
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from .deck import BITS, continued
from .macro import Macro
from .spice import Session

MODULE          = "cobalt_trip_model"
T_REF           = 150.0                     # C, centre of the fit
FIT_TEMPERATURES = (110.0, 125.0, 140.0, 155.0, 170.0)
VREF            = 1.2                       # V
BIASED          = 0.01                      # of VREF, X off VREF in a biased operating point
VB_GUESS        = 0.46                      # V, mirror output held near the trip's VB
SENSE_SWEEP     = (0.30, 0.75, 0.2e-3)      # V, base sweep of the sense block
STATES          = {                         # string states: code, HYS, TEST
    "code16":  (16, 1, 0),
    "hys":     (16, 0, 0),
    "test":    (16, 1, 1),
    "code0":   (0, 1, 0),
    "code31":  (31, 1, 0),
}
K_OVER_Q        = 1.380649e-23 / 1.602176634e-19
KELVIN          = 273.15


class FitError(RuntimeError):
    """A block run gave no usable value for the fit."""


# ---------------------------------------------------------------------------
# Parameters and the model's equations
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    vbe_ref:  float     # V, VBE at I_load and T_REF
    vg:       float     # V
    eta:      float
    g1:       float     # S, I1 per volt of VREF at T_REF
    tc_g1:    float     # 1/K
    ib_ratio: float     # sense base current over I1
    r16:      float     # Ohm
    r_lsb:    float     # Ohm
    r_hys:    float     # Ohm
    r_test:   float     # Ohm
    tc_r:     float     # 1/K
    tc2_r:    float     # 1/K2
    t_ref:    float = T_REF
    dvbe:     float = 0.0
    k_hys:    float = 1.0
    k_test:   float = 1.0

    def card(self, name="ctm", die=False):
        """.model line; with die, the die's own offsets are the deck's parameters."""
        values = []
        for item in fields(self):
            if die and item.name in ("dvbe", "k_hys", "k_test"):
                values.append(f"{item.name}={{{item.name}}}")
            else:
                values.append(f"{item.name}={getattr(self, item.name):.10g}")
        return continued(values, first=f".model {name} {MODULE}", width=90)


def vbe(parameters, temperature):
    p = parameters
    ratio = (temperature + KELVIN) / (p.t_ref + KELVIN)
    thermal = K_OVER_Q * (temperature + KELVIN)
    return p.vg - ratio * (p.vg - p.vbe_ref) - p.eta * thermal * math.log(ratio) + p.dvbe


def vb(parameters, temperature, code, test=False, tripped=False, vref=VREF):
    """Base voltage of a settled state, VB with R2 open when tripped."""
    p = parameters
    i1 = vref * p.g1 * (1.0 + p.tc_g1 * (temperature - p.t_ref))
    net = i1 * (1.0 - p.ib_ratio)
    stretch = string_stretch(p, temperature)
    resistance = p.r16 - (code - 16) * p.r_lsb + test * p.k_test * p.r_test
    if tripped and not test:
        resistance += p.k_hys * p.r_hys
    return net * resistance * stretch


def string_stretch(parameters, temperature):
    rise = temperature - parameters.t_ref
    return 1.0 + parameters.tc_r * rise + parameters.tc2_r * rise * rise


def static_threshold(parameters, code, test=False, release=False, low=-40.0, high=250.0):
    """Temperature where VB (with R2 open for the release) meets VBE."""
    def gap(temperature):
        return vb(parameters, temperature, code, test, tripped=release) - vbe(parameters, temperature)

    if not gap(low) < 0 < gap(high):
        raise FitError(f"VB does not meet VBE between {low:g} and {high:g} C")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if gap(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def vbe_slope(parameters, temperature, delta=0.5):
    return (vbe(parameters, temperature + delta) - vbe(parameters, temperature - delta)) / (2 * delta)


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

def _includes(header, netlist):
    return f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"


def bias_deck(header, netlist, vdd):
    return f"""cobalt_trip model fit: V-to-I, mirror and collector load
{_includes(header, netlist)}
vsup  vdd 0 {vdd:g}
vref  vref 0 {VREF:g}
rref  vref vref_pin 10k
xvtoi   vdd 0 vref_pin x x pg pc pg ct_vtoi
xmirror vdd pg pc i1 ib_cas 0 ct_mirror
xoutput vdd 0 vref_pin pg pc col 0 hys ots ct_output
vi1   i1 0 {VB_GUESS:g}
vib   ib_cas 0 1.0
vcol  col 0 {vdd / 2:g}
cots  ots 0 0.5p
xwpg  pg 0 cparasitic c=60f
xwpc  pc 0 cparasitic c=60f
.save i(vi1) i(vcol) v(x)
.end
"""


def sense_deck(header, netlist, vdd):
    return f"""cobalt_trip model fit: sense block at I_load
{_includes(header, netlist)}
.param icas=0.5u
vbase vbase 0 0.45
vcol  col 0 {vdd / 2:g}
icas  0 ibcas {{icas}}
xdut  vbase col ibcas 0 ct_sense
.end
"""


def string_deck(header, netlist, vdd):
    bits = "\n".join(f"vt{bit} t{bit} 0 {{{vdd:g}*bit{bit}}}" for bit in range(BITS))
    params = " ".join(f"bit{bit}=0" for bit in range(BITS))
    return f"""cobalt_trip model fit: string states
{_includes(header, netlist)}
.param i1=2u hys=1 test=0 {params}
vdd   vdd 0 {vdd:g}
ii1   0 vb {{i1}}
xdut  vb hys_n test_n t4 t3 t2 t1 t0 vdd 0 ct_string
vhys  hys_n 0 {{{vdd:g}*hys}}
vtest test_n 0 {{{vdd:g}*test}}
{bits}
.end
"""


@dataclass
class BlockRuns:
    temperatures: tuple
    i1:       np.ndarray    # A
    i_load:   np.ndarray    # A
    vbe:      np.ndarray    # V, at I_load
    ib:       np.ndarray    # A, sense base current at I_load
    r:        dict          # state name to Ohm over the temperatures


def _session(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return Session(folder, path, log_name=f"{name}.log")


def crossing_value(x, y, target):
    """x where the monotonic y first passes target, by linear interpolation."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    above = np.nonzero(y >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise FitError(f"the sweep never crosses {target:.4g} from below")
    index = above[0]
    return float(np.interp(target, y[index - 1:index + 1], x[index - 1:index + 1]))


def run_blocks(folder, header, netlist, vdd, temperatures=FIT_TEMPERATURES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    i1, i_load, vbes, ibs = [], [], [], []
    resistance = {name: [] for name in STATES}

    # bias currents at the operating point
    # I1 settles slowly after a supply ramp (880 ppm high 80 us after it at tt
    # and 150 C), so the currents come from a DC operating point.
    session = _session(folder, "fit_bias", bias_deck(header, netlist, vdd))
    try:
        for temperature in temperatures:
            session.analysis(temperature, "op")
            check_biased(session.value("v(x)"), temperature)
            i1.append(session.value("i(vi1)"))
            i_load.append(session.value("i(vcol)"))
            session.command("destroy all")
    finally:
        session.close()

    # VBE and base current at I_load
    session = _session(folder, "fit_sense", sense_deck(header, netlist, vdd))
    low, high, step = SENSE_SWEEP
    try:
        for temperature, load in zip(temperatures, i_load):
            session.command(f"alterparam icas={load / 4:.6g}")
            session.command("reset")
            session.analysis(temperature, f"dc vbase {low:g} {high:g} {step:g}")
            base = session.vector("v(vbase)")
            collector = -session.vector("i(vcol)")
            base_current = -session.vector("i(vbase)")
            found = crossing_value(base, collector, load)
            vbes.append(found)
            ibs.append(float(np.interp(found, base, base_current)))
            session.command("destroy all")
    finally:
        session.close()

    # string resistance in each state at I1
    session = _session(folder, "fit_string", string_deck(header, netlist, vdd))
    try:
        for temperature, current in zip(temperatures, i1):
            for name, (code, hys, test) in STATES.items():
                values = {"i1": current, "hys": hys, "test": test}
                values.update({f"bit{bit}": (code >> bit) & 1 for bit in range(BITS)})
                for key, value in values.items():
                    session.command(f"alterparam {key}={value:.10g}")
                session.command("reset")
                session.analysis(temperature, "op")
                resistance[name].append(session.value("v(vb)") / current)
                session.command("destroy all")
    finally:
        session.close()

    runs = BlockRuns(tuple(temperatures), np.array(i1), np.array(i_load), np.array(vbes),
                     np.array(ibs), {name: np.array(values) for name, values in resistance.items()})
    check_runs(runs)
    return runs


def check_biased(x, temperature):
    """The V-to-I converter also has a state without current, where X sits near VSS."""
    if not abs(x - VREF) <= BIASED * VREF:
        raise FitError(f"operating point at {temperature:g} C has X at {x:.4g} V, "
                       f"not at VREF, so the bias did not start")


def check_runs(runs):
    for name in ("i1", "i_load", "vbe", "ib"):
        values = getattr(runs, name)
        if values.size != len(runs.temperatures) or not np.all(np.isfinite(values)) \
                or not np.all(values > 0):
            raise FitError(f"block run gave unusable {name}: {values}")
    for name, values in runs.r.items():
        if values.size != len(runs.temperatures) or not np.all(values > 0):
            raise FitError(f"block run gave unusable string resistance {name}: {values}")
    if not np.all(np.diff(runs.vbe) < 0):
        raise FitError("VBE at I_load does not fall with temperature")


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def linear(temperatures, values, t_ref=T_REF):
    """Value at t_ref and its slope, by least squares."""
    slope, offset = np.polyfit(np.asarray(temperatures) - t_ref, values, 1)
    return float(offset), float(slope)


def quadratic(temperatures, values, t_ref=T_REF):
    """Value at t_ref, its slope and its second-order coefficient, by least squares."""
    curvature, slope, offset = np.polyfit(np.asarray(temperatures) - t_ref, values, 2)
    return float(offset), float(slope), float(curvature)


def fit(runs, t_ref=T_REF):
    temperatures = np.asarray(runs.temperatures, float)
    if temperatures.size < 3:
        raise FitError("VBE(T) needs three temperatures at least")

    # VBE = VG (1 - x) + VBE(Tr) x - eta Vt ln x, linear in its three unknowns
    ratio = (temperatures + KELVIN) / (t_ref + KELVIN)
    thermal = K_OVER_Q * (temperatures + KELVIN)
    columns = np.column_stack([1.0 - ratio, ratio, -thermal * np.log(ratio)])
    (vg, vbe_ref, eta), *_ = np.linalg.lstsq(columns, runs.vbe, rcond=None)

    i1_ref, i1_slope = linear(temperatures, runs.i1, t_ref)
    r16, r16_slope, r16_curvature = quadratic(temperatures, runs.r["code16"], t_ref)
    steps = {}
    for name, base in (("hys", "code16"), ("test", "code16")):
        steps[name] = quadratic(temperatures, runs.r[name] - runs.r[base], t_ref)[0]
    lsb = quadratic(temperatures, (runs.r["code0"] - runs.r["code31"]) / 31, t_ref)[0]
    ib_ratio = linear(temperatures, runs.ib / runs.i1, t_ref)[0]

    return Parameters(vbe_ref=float(vbe_ref), vg=float(vg), eta=float(eta),
                      g1=i1_ref / VREF, tc_g1=i1_slope / i1_ref, ib_ratio=ib_ratio,
                      r16=r16, r_lsb=lsb, r_hys=steps["hys"], r_test=steps["test"],
                      tc_r=r16_slope / r16, tc2_r=r16_curvature / r16, t_ref=t_ref)


def fit_residuals(runs, parameters):
    """Largest misfit of VBE (V) and of the I1 R product at code 16 (relative)."""
    vbe_error = max(abs(vbe(parameters, t) - value) for t, value in zip(runs.temperatures, runs.vbe))
    product = [vb(parameters, t, 16) / ((1 - parameters.ib_ratio) * i1 * r)
               for t, i1, r in zip(runs.temperatures, runs.i1, runs.r["code16"])]
    return vbe_error, max(abs(value - 1.0) for value in product)


# ---------------------------------------------------------------------------
# Model session
# ---------------------------------------------------------------------------

def model_deck(parameters, title="cobalt_trip model", load=None):
    """Deck of the model; load is a resistance from OTS to VSS, or None."""
    drivers = []
    for bit in reversed(range(BITS)):
        drivers.append(f"et{bit}  drive{bit} 0 vdd 0 {{bit{bit}}}")
        drivers.append(f"rt{bit}  drive{bit} trim{bit} 1k")
    params = " ".join(f"bit{bit}=0" for bit in range(BITS))
    return f"""{title}
.param vdd=3.3 tdie=27 ots0=0 bit_test=0 {params}
.param dvbe=0 k_hys=1 k_test=1
{parameters.card(die=True)}

vsup  vdd 0 {{vdd}}
vref  vref 0 {VREF:g}
rref  vref vref_pin 10k
vtdie tdie 0 {{tdie}}

* trim register outputs, VDD-domain drivers
{chr(10).join(drivers)}
ettst drivet 0 vdd 0 {{bit_test}}
rttst drivet test 1k

cots  ots 0 0.5p
{"" if load is None else f"rots  ots 0 {load:g}"}
ndut  vdd 0 vref_pin trim4 trim3 trim2 trim1 trim0 test ots tdie ctm

.ic v(ots)={{ots0}}
.save v(ots) v(tdie)
.end
"""


def model_values(temperature, setting, tripped, die=None):
    values = {"vdd": setting.vdd, "tdie": temperature,
              "ots0": setting.vdd if tripped else 0.0, "bit_test": float(setting.test)}
    for bit in range(BITS):
        values[f"bit{bit}"] = float((setting.code >> bit) & 1)
    die = die or {}
    for name in ("dvbe", "k_hys", "k_test"):
        values[name] = die.get(name, 0.0 if name == "dvbe" else 1.0)
    return values


class Model(Macro):
    """The Verilog-A model in one ngspice session, stepped like the transistors.

    The die temperature is the TDIE pin. A step's starting state is the .ic
    on OTS, which the model copies into its state at the transient's initial
    point.
    """

    def __init__(self, folder, parameters, osdi, title="cobalt_trip model", load=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "model.sp"
        path.write_text(model_deck(parameters, title, load))
        self.parameters = parameters
        self.session = Session(folder, path, log_name="model.log", osdi=[osdi])
        self.vce_peak = float("nan")
        self.step_retries = 0
        self.die = {}

    vectors = ("v(ots)",)

    def step_values(self, temperature, setting, tripped):
        return model_values(temperature, setting, tripped, self.die)

    def note(self, data):
        pass


def with_die(parameters, **offsets):
    return replace(parameters, **offsets)
