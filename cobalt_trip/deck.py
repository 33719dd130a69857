# ---------------------------------------------------------------------------
# deck.py: the one ngspice deck of a bench run
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

BITS             = 5
RAMP_TIME        = 10e-6    # s, power-up ramp of VDD
RIPPLE_START     = 10e-6    # s, after several VB time constants
RIPPLE_LENGTH    = 2e-6     # s
RIPPLE_AMPLITUDE = 0.05     # V, 100 mVpp
RIPPLE_FREQUENCY = 10e6     # Hz
RIPPLE_POINTS    = 40       # PWL points a period
PARKED           = 1.0      # s, delay that moves the ripple past any run
TRIPPED_COL      = 0.5      # V, collector of a tripped part
VREF_GUESS       = 1.2      # V, node X of the biased V-to-I loop
RSHUNT           = 1e12     # Ohm, node to ground, for the operating point

VECTORS = ("v(ots)", "v(vdd)", "v(xdut.xsense.nc)")

# Magic's flat netlist of the drawn macro names an inner net x1_n for x1.n
FLAT = {"xdut.xsense.nc": "xdut.xsense_nc", "xdut.xoutput.n1": "xdut.xoutput_n1"}


def flat(text):
    """Hierarchical probe names of a text in the flat macro's spelling."""
    for hierarchical, single in FLAT.items():
        text = text.replace(hierarchical, single)
    return text


def vectors(top):
    return VECTORS if top is not None else tuple(flat(vector) for vector in VECTORS)


@dataclass(frozen=True)
class Setting:
    code:   int   = 16
    test:   bool  = False
    vdd:    float = 3.3
    ramp:   bool  = False
    ripple: bool  = False

    def __post_init__(self):
        if not 0 <= self.code < 1 << BITS:
            raise ValueError(f"trim code {self.code} out of range")
        if self.ramp and self.ripple:
            raise ValueError("a power-up run carries no ripple")


# ---------------------------------------------------------------------------
# Parameters of one step
# ---------------------------------------------------------------------------

def state_values(tripped, setting):
    """.ic values of COL, N1 and HYS for a part held tripped or untripped.

    A power-up run starts from VDD at zero, where every node sits at zero.
    In test mode HYS is high whatever N1 is.
    """
    vdd = setting.vdd
    if setting.ramp:
        return {"col0": 0.0, "n1_0": 0.0, "hys0": 0.0}
    if tripped:
        return {"col0": TRIPPED_COL, "n1_0": vdd, "hys0": vdd if setting.test else 0.0}
    return {"col0": vdd, "n1_0": 0.0, "hys0": vdd}


def parameters(tripped, setting):
    values = {"vdd": setting.vdd}
    for bit in range(BITS):
        values[f"bit{bit}"] = float((setting.code >> bit) & 1)
    values["bit_test"] = float(setting.test)
    values["ramp"] = float(setting.ramp)
    values["ripple_delay"] = 0.0 if setting.ripple else PARKED
    values.update(state_values(tripped, setting))
    return values


# ---------------------------------------------------------------------------
# Ripple waveform
# ---------------------------------------------------------------------------

def ripple_points():
    """(time, volts) of the ripple burst, whole periods so it ends at zero."""
    periods = round(RIPPLE_LENGTH * RIPPLE_FREQUENCY)
    count = periods * RIPPLE_POINTS
    points = [(0.0, 0.0)]
    for index in range(count + 1):
        phase = 2 * math.pi * index / RIPPLE_POINTS
        points.append((RIPPLE_START + index / (RIPPLE_POINTS * RIPPLE_FREQUENCY),
                       RIPPLE_AMPLITUDE * math.sin(phase)))
    return points


def continued(words, first="+", width=100):
    """Words on SPICE lines of at most width characters, continued with '+'."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) > width and line != first:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def _pwl(points):
    return continued(f"{time:.6e} {0.0 if abs(value) < 1e-12 else value:.6e}"
                     for time, value in points)


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def deck_text(title, header, netlist, top):
    """top is the top cell's file, or None where the netlist holds the flat macro."""
    setting = Setting()
    initial = parameters(False, setting)
    params = " ".join(f"{name}={value:g}" for name, value in initial.items() if name != "vdd")
    drivers = []
    for bit in reversed(range(BITS)):
        drivers.append(f"et{bit}  drive{bit} 0 vdd 0 {{bit{bit}}}")
        drivers.append(f"rt{bit}  drive{bit} trim{bit} 1k")
    include_top = f".include {Path(top).resolve()}" if top is not None else "* flat macro in the netlist"
    text = f"""{title}
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{include_top}

.param {params}

* supply, with the power-up ramp and the ripple burst
vsup  vdd_dc 0 pwl(0 {{vdd*(1-ramp)}} {RAMP_TIME:g} {{vdd}})
erip  vdd vdd_dc ripple 0 1
vrip  ripple 0 pwl(
{_pwl(ripple_points())}
+ ) td={{ripple_delay}}

* reference behind the bandgap's source impedance
vref  vref 0 1.2
rref  vref vref_pin 10k

* trim register outputs, VDD-domain drivers
{chr(10).join(drivers)}
ettst drivet 0 vdd 0 {{bit_test}}
rttst drivet test 1k

cots  ots 0 0.5p
xdut  vdd 0 vref_pin trim4 trim3 trim2 trim1 trim0 test ots cobalt_trip

.ic v(xdut.col)={{col0}} v(xdut.xoutput.n1)={{n1_0}} v(xdut.hys)={{hys0}}
* The reference loop also rests at zero current, and with the held nodes
* the operating point could fail to converge near the release. X at VREF
* guides it to the biased state.
.nodeset v(xdut.x)={VREF_GUESS:g}

* Every rppd body in the extracted blocks is a node of its own that only
* capacitance reaches. Near the trip the held operating point then failed
* to converge (sample 18 at tt, 3.6 V, 155 C); 1 TOhm from every node to
* ground lets it, and draws under 4 pA beside the 2 uA of the string.
.option rshunt={RSHUNT:g}
.save {' '.join(VECTORS)}
.end
"""
    return text if top is not None else flat(text)


def write_deck(folder, title, header, netlist, top, name="cobalt_trip_bench.sp"):
    for path in (header, netlist, top):
        if path is not None and not Path(path).is_file():
            raise FileNotFoundError(f"deck input {path} is missing")
    path = Path(folder) / name
    path.write_text(deck_text(title, header, netlist, top))
    return path
