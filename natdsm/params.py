"""Model parameters measured at the corner"""
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import minimize_scalar

from . import loop, wave
from .measure import MeasurementError, bits_at, crossings, phase_margin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FILE = "params.txt"

NAMES = [
    "period_s", "vref_v",
    "r_in_ohm", "r_dac_ohm", "tau_in_s", "tau_dac_s", "tau2_s",
    "gain1", "gain2", "lag1_s", "lag2_s", "swing1_v", "swing2_v",
    "summer_x1_weight", "summer_x2_weight", "summer_tau_s",
    "cmp_offset_v", "cmp_delay0_rise_s", "cmp_delay0_fall_s", "cmp_tau_regen_s",
    "dac_ron_high_ohm", "dac_ron_low_ohm", "dac_delay_rise_s", "dac_delay_fall_s",
    "tap_pos_v", "tap_neg_v", "tap_source_ohm",
    "noise_density_v_rthz",
]

# Frequencies of the AC readings
RESISTANCE_HZ = 1e3
TAU_HZ = 100e3
LAG_HZ = 1e6
SUMMER_HZ = 1e6
BAND_HZ = (20.0, 10e3)

# Comparator inputs, differential, one decision a period from the first rising edge
LEVELS_MV = [10, -10, 3, -3, 1, -1, 0.3, -0.3, 0.1, -0.1, 0.05, -0.05]
FIRST_EDGE = 100.5e-9
LEVEL_LEAD = 98e-9

LOOP = """Model parameters: {title}
.include {header}
.include {netlist}
.include {root}/top/wires.spice
.include {root}/benches/load.spice
.include {root}/benches/static_input.spice

{instances}

* Tian probes at the loop-break pair
Vprp {out}p otap dc 0 ac 0
Vprn {out}n otan dc 0 ac 0
Iprp 0 otap dc 0 ac 0
Iprn 0 otan dc 0 ac 0

* Both integrators run open loop at DC, so bench transconductors hold the operating point on
* the differential mode only.
* {hold}
Gdc1p 0 {first}.vgp x1p x1n {gain1}
Gdc1n 0 {first}.vgn x1n x1p {gain1}
Gdc2p 0 {second}.vgp x2p x2n {gain2}
Gdc2n 0 {second}.vgn x2n x2p {gain2}
{control}
.end
"""

# What the two loop decks change in LOOP
STAGES = {
    "loop1": {
        "title": "first OTA gain, loop crossover and swing",
        "instances": "Xdut inp inn dacp dacn otap otan x1p x1n vref ib1 vdd1 0 integrator1\n"
                     "Xint2 x1p x1n x2p x2n x2p x2n vref ib2 vdd2 0 integrator2",
        "number": 1, "source": "vinp", "offset": "$reference",
        "out": "x1", "first": "xdut", "gain1": "50n", "second": "xint2", "gain2": "5u",
        "hold": "They act like 10 MOhm across each C1 and a stiff 100 kOhm across each C2.",
    },
    "loop2": {
        "title": "second OTA gain, loop crossover and swing",
        "instances": "Xint1 inp inn dacp dacn x1p x1n x1p x1n vref ib1 vdd1 0 integrator1\n\n"
                     "* zero-volt sources that step the OTA2 input for its gain and swing\n"
                     "Vstepp u1p x1p 0\n"
                     "Vstepn u1n x1n 0\n"
                     "Xdut u1p u1n otap otan x2p x2n vref ib2 vdd2 0 integrator2",
        "number": 2, "source": "vstepp", "offset": "0",
        "out": "x2", "first": "xint1", "gain1": "5u", "second": "xdut", "gain2": "50n",
        "hold": "The one across C1 is stiff this time, because the summer feeds x2 back to x1\n"
                "* and would otherwise close a DC loop around OTA2.",
    },
}

LOOP_CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save x1p x1n x2p x2n otap otan xdut.vgp xdut.vgn vprp#branch vprn#branch vref

* operating point
op
let common = max(abs((v(x1p) + v(x1n))/2 - v(vref)), abs((v(x2p) + v(x2n))/2 - v(vref)))
let differential = max(abs(v(x1p) - v(x1n)), abs(v(x2p) - v(x2n)))
if common > 0.05 or differential > 0.05
  echo "{name}: x1 or x2 sits away from its operating point"
  print common differential
  quit 1
end
let reference = v(vref)
set reference = "$&reference"

* differential injection, voltage then current
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 20 1 1G
let tv = -(v(otap) - v(otan))/(v({out}p) - v({out}n))
set voltageplot = $curplot
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 180
ac dec 20 1 1G

* return ratio, T = (Tv Ti - 1)/(Tv + Ti + 2)
let forward = (i(vprn) - i(vprp))/2
let ti = (1 - forward)/forward
let tv = {{$voltageplot}}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata {name}_loop.txt t

* Open the loop at DC by removing the transconductors across this OTA's capacitors, and take
* the incremental gain at each operating point from a 1 Hz AC run.
alter @gdc{number}p[gain] = 0
alter @gdc{number}n[gain] = 0
alter iprp acmag = 0
alter iprn acmag = 0
alter {source} acmag = 1
op
ac lin 1 1 1
let gain = abs((v({out}p) - v({out}n))/(v(xdut.vgp) - v(xdut.vgn)))
echo "gain = $&gain"
let half = gain/2
set half = "$&half"

* bisect the input for half gain, output high then low
foreach direction -1 1
  set inside = 0
  set outside = 4e-3
  repeat 12
    let middle = ($inside + $outside)/2
    set middle = "$&middle"
    let input = {offset} + $direction*middle
    alter {source} dc = $&input
    op
    let level = v({out}p)
    set level = "$&level"
    ac lin 1 1 1
    let gain = abs((v({out}p) - v({out}n))/(v(xdut.vgp) - v(xdut.vgn)))
    if gain > $half
      set inside = $middle
    else
      set outside = $middle
    end
  end
  if $outside > 3.9e-3
    echo "{name}: half gain not reached within 4 mV"
  else
  if $direction < 0
    let swing = $level - $reference
    echo "swing_pos_v = $&swing"
  else
    let swing = $reference - $level
    echo "swing_neg_v = $&swing"
  end
  end
end
.endc
"""

INTEGRATORS = """Model parameters: integrators, summer, test string and input noise
.include {header}
.include {netlist}
.include {root}/top/wires.spice
.include {root}/benches/load.spice

* static DAC at bit = 1 through the switch estimate, with ammeters at the ports
Vdacp dacps 0 dc 0 ac 0
Vdacn dacns 0 dc {{vref}} ac 0
Rdacp dacps dacpa 1k
Rdacn dacns dacna 1k
Vmdacp dacpa dacp 0
Vmdacn dacna dacn 0

.include {root}/benches/servo.spice

Xdut inp inn dacp dacn x1p x1n x1p x1n vref ib1 vdd1 0 integrator1
Xint2 x1p x1n x2p x2n x2p x2n vref ib2 vdd2 0 integrator2

* summer as at the top level with x1 crossed, into a comparator in evaluation
Vsx1p sx1p 0 dc {{vref}} ac 0.5
Vsx1n sx1n 0 dc {{vref}} ac 0.5 180
Vsx2p sx2p 0 dc {{vref}} ac 0
Vsx2n sx2n 0 dc {{vref}} ac 0 180
Xsummer sx1n sx1p sx2p sx2n ssump ssumn 0 summer
Vdds vdds 0 {{vdd}}
Xsummerload ssump ssumn vdds sdrive sdriveb spin vdds 0 comparator
Cspin spin 0 50f
.nodeset v(xsummerload.outn)=0

* test string enabled, its open pins driven by a differential AC current
Vddt vddt 0 {{vdd}}
Vtesten test_en 0 {{vdd}}
Vtestneg test_neg 0 0
Xstring test_en test_neg tinp tinn vref vddt 0 teststring
Rtinp tinp tcm 1G
Rtinn tinn tcm 1G
Vtcm tcm 0 {{vref/2}}
Iprobep 0 tinp dc 0 ac 0
Iproben 0 tinn dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* operating point against its intended place
op
let error1 = max(abs((v(x1p) + v(x1n))/2 - v(vref)), abs(v(x1p) - v(x1n)))
let error2 = max(abs((v(x2p) + v(x2n))/2 - v(vref)), abs(v(x2p) - v(x2n)))
let operror = max(error1, error2)*1e3
echo "op_error_mv = $&operror"
if operror > 50
  echo "integrators: x1 or x2 sits more than 50 mV from its operating point"
  quit 1
end
let tap = v(tinp) - v(tinn)
echo "tap_pos_v = $&tap"
let supply = v(vddt)
set supply = "$&supply"

* input pins to x1, x1 to x2, summer from x1, string source at test_neg = 0
alter iprobep acmag = 1
alter iproben acmag = 1
ac dec 1 {low_hz} {high_hz}
let vin = v(inp) - v(inn)
let vg = v(xdut.vgp) - v(xdut.vgn)
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let current = i(vminp) - i(vminn)
wrdata integrators_input.txt vin vg x1 x2 current
* The model integrates vin - vdac without inverting, so its x1 is v(x1n) - v(x1p) here
let sum = v(ssump) - v(ssumn)
let x = v(sx1n) - v(sx1p)
wrdata summer_x1.txt sum x
let tap = v(tinp) - v(tinn)
wrdata string_pos.txt tap

* DAC ports to x1, summer from x2
alter vsig acmag = 0
alter vdacp acmag = 1
alter vdacn acmag = 1
alter vdacn acphase = 180
alter vsx1p acmag = 0
alter vsx1n acmag = 0
alter vsx2p acmag = 0.5
alter vsx2n acmag = 0.5
alter iprobep acmag = 0
alter iproben acmag = 0
ac dec 1 {low_hz} {high_hz}
let vdac = v(dacp) - v(dacn)
let vg = v(xdut.vgp) - v(xdut.vgn)
let x1 = v(x1p) - v(x1n)
let current = i(vmdacp) - i(vmdacn)
wrdata integrators_dac.txt vdac vg x1 current
let sum = v(ssump) - v(ssumn)
let x = v(sx2p) - v(sx2n)
wrdata summer_x2.txt sum x
alter vsig acmag = 1
alter vdacp acmag = 0
alter vdacn acmag = 0
alter vsx2p acmag = 0
alter vsx2n acmag = 0

* input-referred noise over the band
noise v(x1p, x1n) vsig dec 50 {band_low} {band_high} 1000
let total = inoise_total
echo "inoise_v = $&total"

* the leg's own noise, open at its far end so that its gain is one
noise v(leg4) vleg dec 50 {band_low} {band_high} 1000
let leg = inoise_total
let resistance = 0
foreach segment 1 2 3 4
  let resistance = resistance + @r.xrleg{{$segment}}.rbody[resistance] + @r.xrleg{{$segment}}.rhead[resistance]
end
let kelvin = $temp + 273.15
let expected = sqrt(4*1.380649e-23*kelvin*resistance*({band_high} - {band_low}))
echo "leg_noise_v = $&leg"
echo "leg_expected_v = $&expected"

* string at test_neg = 1
alter vtestneg dc = $supply
op
let tap = v(tinp) - v(tinn)
echo "tap_neg_v = $&tap"
alter iprobep acmag = 1
alter iproben acmag = 1
ac lin 1 {low_hz} {low_hz}
let tap = v(tinp) - v(tinn)
wrdata string_neg.txt tap
.endc
.end
"""

COMPARATOR = """Model parameters: comparator offset and delay law, DAC levels and delay
.include {header}
.include {netlist}
.include {root}/top/wires.spice

* supplies and reference
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vref}}
Vcmi vcmi 0 {{vref/2}}

* comparator from the summer's Thevenin equivalent, driving the DAC into Rdac at VCMI
Vclock clocksource 0 pulse(0 {{vdd}} 100n 1n 1n 194.3125n 390.625n)
Rclock clocksource clk 50
Vhalf half 0 pwl({levels})
Bsourcep sourcep 0 v = {{vref}} + v(half)
Bsourcen sourcen 0 v = {{vref}} - v(half)
Rsump sourcep sump 200k
Csump sump 0 20f
Rsumn sourcen sumn 200k
Csumn sumn 0 20f
Xcomparator sump sumn clk drive driveb pin vdd 0 comparator
Cpin pin 0 50f
Xdac drive driveb dacp dacn vref vdd 0 dac
Xwires 0 0 0 0 dacp dacn drive driveb 0 0 0 wires
Vmdacp dacp dacpa 0
Vmdacn dacn dacna 0
Rdacp dacpa vcmi 200k
Rdacn dacna vcmi 200k

* the SR latch in a defined state
.nodeset v(xcomparator.q)=0 v(xcomparator.outn)=0

* The switch drops and the smallest comparator inputs need node voltages far finer than the
* default tolerance.
.option reltol=1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(drive) v(dacp) v(dacn) i(vmdacp) i(vmdacn)
tran 0.1n {stop}
wrdata comparator_tran.txt v(clk) v(drive) v(dacp) v(dacn) i(vmdacp) i(vmdacn)
echo "comparator_done = 1"
.endc
.end
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


def figures(text, names):
    """Values printed as "name = number" in ngspice output, last one of each name; all must be there"""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"no {name} in the simulator output")
        try:
            value = float(found[name])
        except ValueError as error:
            raise MeasurementError(f"{name} = {found[name]} is not a number") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{name} = {found[name]} is not finite")
        values[name] = value
    return values


def level_source(levels_mv, first_edge=FIRST_EDGE, period=loop.PERIOD, lead=LEVEL_LEAD):
    """PWL points of half the differential comparator input, each level set lead before its edge"""
    halves = [level * 0.5e-3 for level in levels_mv]
    points = [(0.0, halves[0])]
    for index in range(1, len(halves)):
        change = first_edge + index * period - lead
        points += [(change, halves[index - 1]), (change + 1e-9, halves[index])]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def at_frequency(frequency, values, target):
    """Value of a swept vector at the point whose frequency is within 1% of target"""
    f = np.real(np.asarray(frequency))
    index = int(np.argmin(np.abs(f - target)))
    if abs(f[index] - target) > 0.01 * target:
        raise MeasurementError(f"the sweep has no point at {target:g} Hz")
    return np.asarray(values)[index]


def integration_time(frequency, drive, output, target):
    """Time constant of an inverting integrator, output = -drive/(s·tau), from the quadrature part"""
    ratio = at_frequency(frequency, drive, target) / at_frequency(frequency, output, target)
    tau = float(np.imag(-ratio)) / (2 * np.pi * target)
    if not tau > 0:
        raise MeasurementError(f"no inverting integration at {target:g} Hz (time constant {tau:.3g} s)")
    return tau


def integration_lag(frequency, drive, output, target):
    """Delay of an inverting integrator's output behind -drive/(s·tau), from its excess phase at target"""
    response = at_frequency(frequency, output, target) / at_frequency(frequency, drive, target)
    lag = (math.pi / 2 - float(np.angle(response))) / (2 * np.pi * target)
    if not 0 < lag < 0.25 / target:
        raise MeasurementError(f"the integrator's lag at {target:g} Hz reads {lag:.3g} s")
    return lag


def port_resistance(frequency, voltage, current, target):
    """Resistance per side from a differential voltage and the difference of the two port currents"""
    resistance = float(np.real(at_frequency(frequency, voltage, target) / at_frequency(frequency, current, target)))
    if not resistance > 0:
        raise MeasurementError(f"port resistance {resistance:.4g} ohm is not positive")
    return resistance


def weight_and_pole(frequency, output, drive, low, high):
    """Low-frequency gain and one-pole time constant of output/drive, from its phase at high"""
    gain = at_frequency(frequency, output, low) / at_frequency(frequency, drive, low)
    response = at_frequency(frequency, output, high) / at_frequency(frequency, drive, high) / np.real(gain)
    tau = math.tan(-float(np.angle(response))) / (2 * np.pi * high)
    if abs(np.imag(gain)) > 1e-3 * abs(gain) or not tau > 0:
        raise MeasurementError("the summer is not a real gain with one lagging pole")
    return float(np.real(gain)), tau


def decisions(time, clock, bit, supply, count, start=FIRST_EDGE - 20e-9, period=loop.PERIOD):
    """Bit after each of count rising clock edges from start, and its delay where it toggled (else nan)"""
    edges = crossings(time, clock, supply / 2, rising=True)
    edges = edges[edges > start][:count]
    if edges.size != count:
        raise MeasurementError(f"the record holds {edges.size} of {count} clock edges")
    settled = period / 2 - 5e-9
    before = bits_at(time, bit, [edges[0] - 5e-9], supply)[0]
    after = bits_at(time, bit, edges + settled, supply)
    toggles = np.sort(np.r_[crossings(time, bit, supply / 2, rising=True),
                            crossings(time, bit, supply / 2, rising=False)])
    delays = np.full(count, np.nan)
    previous = before
    for index, edge in enumerate(edges):
        inside = toggles[(toggles > edge) & (toggles < edge + settled)]
        if inside.size != int(after[index] != previous):
            raise MeasurementError(f"the bit crosses {inside.size} times after clock edge {index}")
        if inside.size:
            delays[index] = inside[0] - edge
        previous = after[index]
    return after, delays


def fit_delay_law(levels, bits, delays, vref):
    """Offset and delay law t = t0 + tau·ln(vref/|v + offset|) of a comparator

    levels are the differential inputs of the decisions, bits their outcomes and delays the clock
    to bit times, nan where the bit did not toggle. Every decision bounds the offset, because
    bit = 1 needs v + offset > 0. Rising and falling bits get their own t0.
    """
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if not levels.size == bits.size == delays.size:
        raise MeasurementError("levels, bits and delays differ in length")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasurementError("the decisions hold only one sign, so the offset is not bounded")
    lower = float(np.max(-levels[bits == 1]))
    upper = float(np.min(-levels[bits == 0]))
    if not lower < upper:
        raise MeasurementError("no single offset explains every decision")
    timed = np.isfinite(delays)
    rising = bits[timed] == 1
    if timed.sum() < 5 or rising.all() or not rising.any():
        raise MeasurementError("too few delays of each edge to fit the delay law")
    inputs = levels[timed]
    times = delays[timed]

    def solve(offset):
        design = np.column_stack([rising, ~rising, np.log(vref / np.abs(inputs + offset))]).astype(float)
        coefficients = np.linalg.lstsq(design, times, rcond=None)[0]
        return coefficients, float(np.sum((design @ coefficients - times) ** 2))

    # Search the offset on a grid inside its bounds, then refine around the best point
    span = upper - lower
    grid = np.linspace(lower + 1e-3 * span, upper - 1e-3 * span, 801)
    costs = [solve(offset)[1] for offset in grid]
    best = int(np.argmin(costs))
    step = grid[1] - grid[0]
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)])
    offset = float(minimize_scalar(lambda x: solve(x)[1], bounds=bounds, method="bounded",
                                   options={"xatol": 1e-4 * step}).x)
    (rise, fall, tau), cost = solve(offset)
    if not tau > 0:
        raise MeasurementError(f"the fitted regeneration time constant {tau:.3g} s is not positive")
    return {"offset": offset, "delay0_rise": float(rise),
            "delay0_fall": float(fall), "tau_regen": float(tau), "rms": math.sqrt(cost / times.size),
            "bounds": (lower, upper)}


def dac_figures(time, bit, dacp, dacn, currentp, currentn, edges, supply, vref, period=loop.PERIOD):
    """Switch on-resistances, settled half a period after each clock edge, and the mean bit-to-output
    delays of a rising and of a falling bit"""
    settled = np.asarray(edges) + period / 2 - 5e-9
    bits = bits_at(time, bit, settled, supply)
    samples = {name: np.interp(settled, time, values) for name, values in
               (("dacp", dacp), ("dacn", dacn), ("currentp", currentp), ("currentn", currentn))}

    # The current is that into the Rdac load, so it leaves a high output and enters a low one
    high, low = [], []
    for side, other in (("p", 1), ("n", 0)):
        voltage, current = samples["dac" + side], samples["current" + side]
        is_low = bits == other
        low += list(voltage[is_low] / -current[is_low])
        high += list((vref - voltage[~is_low]) / current[~is_low])
    if not high or not low or min(high + low) <= 0:
        raise MeasurementError("the DAC outputs never settle on both levels")

    # Each bit edge moves dacp the other way and dacn the same way, through VREF/2
    delays = {True: [], False: []}
    for rising in (True, False):
        for edge in crossings(time, bit, supply / 2, rising):
            for output, output_rising in ((dacp, not rising), (dacn, rising)):
                moves = crossings(time, output, vref / 2, output_rising)
                near = moves[(moves > edge - 5e-9) & (moves < edge + 20e-9)]
                if near.size != 1:
                    raise MeasurementError(f"no single DAC output edge near the bit edge at {edge * 1e6:.4f} us")
                delays[rising].append(near[0] - edge)
    if not delays[True] or not delays[False]:
        raise MeasurementError("the bit does not both rise and fall, so the DAC delays are not measured")
    return float(np.mean(high)), float(np.mean(low)), float(np.mean(delays[True])), float(np.mean(delays[False]))


def tap_source(frequency, differential, target):
    """Source resistance per side of the taps, from the pins' response to a unit differential current"""
    resistance = float(np.real(at_frequency(frequency, differential, target))) / 2
    if not resistance > 0:
        raise MeasurementError(f"tap source resistance {resistance:.4g} ohm is not positive")
    return resistance


def format_parameters(values, comments=()):
    """Text of the parameter file, every name in order"""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    lines = [f"# {comment}" for comment in comments]
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        lines.append(f"{name} = {value:.9g}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Values of a parameter file; every name must be there and parse"""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            name, equals, value = text.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError as error:
                raise MeasurementError(f"{path}:{number} does not read as name = number") from error
            if not equals:
                raise MeasurementError(f"{path}:{number} does not read as name = number")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path} has no {', '.join(missing)}")
    return values


def run(folder, name, text):
    """Run one deck in folder and return its output; a failed run or an error line fails"""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {path}, see {name}.log")
    errors = [line for line in output.splitlines() if ERROR.match(line)]
    if errors:
        raise MeasurementError(f"{name}: {errors[0].strip()}")
    print(f"params: {name} ran in {time.time() - started:.1f} s", flush=True)
    return output


def decks(header, netlist):
    """Text of the four decks, longest first"""
    common = {"header": header, "netlist": netlist, "root": ROOT}
    texts = {}
    for name, stage in STAGES.items():
        control = LOOP_CONTROL.format(name=name, **stage)
        texts[name] = LOOP.format(control=control, **stage, **common)
    stop = FIRST_EDGE + len(LEVELS_MV) * loop.PERIOD
    texts["comparator"] = COMPARATOR.format(levels=level_source(LEVELS_MV), stop=f"{stop:.6e}", **common)
    texts["integrators"] = INTEGRATORS.format(low_hz=f"{RESISTANCE_HZ:g}", high_hz=f"{SUMMER_HZ:g}",
                                              band_low=f"{BAND_HZ[0]:g}", band_high=f"{BAND_HZ[1]:g}", **common)
    return texts


def loop_parameters(folder, name, output):
    """Gain, crossover and smaller swing of one OTA"""
    values = figures(output, ["gain", "swing_pos_v", "swing_neg_v"])
    frequency, ratio = wave.read(os.path.join(folder, f"{name}_loop.txt"), ["frequency", "t"])
    margin, crossover = phase_margin(frequency.real, ratio)
    print(f"params: {name} gain {values['gain']:.0f}, crossover {crossover / 1e6:.2f} MHz, "
          f"margin {margin:.1f} deg, swing +{values['swing_pos_v']:.3f}/-{values['swing_neg_v']:.3f} V", flush=True)
    return values["gain"], min(values["swing_pos_v"], values["swing_neg_v"])


def integrator_parameters(folder, output):
    """Port resistances, time constants, summer, taps and noise density"""
    printed = figures(output, ["op_error_mv", "tap_pos_v", "tap_neg_v", "inoise_v", "leg_noise_v", "leg_expected_v"])
    if printed["leg_noise_v"] < 0.5 * printed["leg_expected_v"]:
        raise MeasurementError("the poly resistors make too little noise in .noise")
    values = {"tap_pos_v": printed["tap_pos_v"], "tap_neg_v": printed["tap_neg_v"]}

    # Input and DAC ports to x1, x1 to x2
    frequency, vin, vg, x1, x2, current = wave.read(os.path.join(folder, "integrators_input.txt"),
                                                    ["frequency", "vin", "vg", "x1", "x2", "current"])
    values["r_in_ohm"] = port_resistance(frequency, vin - vg, current, RESISTANCE_HZ)
    values["tau_in_s"] = integration_time(frequency, vin, x1, TAU_HZ)
    values["tau2_s"] = integration_time(frequency, x1, x2, TAU_HZ)
    values["lag2_s"] = integration_lag(frequency, x1, x2, LAG_HZ)
    frequency, vdac, vg, x1, current = wave.read(os.path.join(folder, "integrators_dac.txt"),
                                                 ["frequency", "vdac", "vg", "x1", "current"])
    values["r_dac_ohm"] = port_resistance(frequency, vdac - vg, current, RESISTANCE_HZ)
    values["tau_dac_s"] = integration_time(frequency, vdac, x1, TAU_HZ)
    values["lag1_s"] = integration_lag(frequency, vdac, x1, LAG_HZ)

    # Summer weights, and one pole for both paths
    poles = []
    for index in (1, 2):
        frequency, total, drive = wave.read(os.path.join(folder, f"summer_x{index}.txt"), ["frequency", "sum", "x"])
        values[f"summer_x{index}_weight"], tau = weight_and_pole(frequency, total, drive, RESISTANCE_HZ, SUMMER_HZ)
        poles.append(tau)
    values["summer_tau_s"] = float(np.mean(poles))

    # Taps, from both polarities
    sources = []
    for mode in ("pos", "neg"):
        frequency, differential = wave.read(os.path.join(folder, f"string_{mode}.txt"), ["frequency", "tap"])
        sources.append(tap_source(frequency, differential, RESISTANCE_HZ))
    values["tap_source_ohm"] = float(np.mean(sources))
    values["noise_density_v_rthz"] = printed["inoise_v"] / math.sqrt(BAND_HZ[1] - BAND_HZ[0])
    return values


def comparator_parameters(folder, output, supply, vref):
    """Comparator offset and delay law, DAC on-resistances and delay"""
    figures(output, ["comparator_done"])
    names = ["time", "v(clk)", "v(drive)", "v(dacp)", "v(dacn)", "i(vmdacp)", "i(vmdacn)"]
    t, clock, bit, dacp, dacn, currentp, currentn = wave.read(os.path.join(folder, "comparator_tran.txt"), names)
    bits, delays = decisions(t, clock, bit, supply, len(LEVELS_MV))
    law = fit_delay_law(np.array(LEVELS_MV) * 1e-3, bits, delays, vref)
    print(f"params: comparator offset {law['offset'] * 1e6:.1f} uV within {law['bounds'][0] * 1e6:.0f} to "
          f"{law['bounds'][1] * 1e6:.0f} uV, t0 {law['delay0_rise'] * 1e9:.3f} ns rising and "
          f"{law['delay0_fall'] * 1e9:.3f} ns falling, tau {law['tau_regen'] * 1e12:.1f} ps, "
          f"fit rms {law['rms'] * 1e12:.1f} ps", flush=True)
    values = {"cmp_offset_v": law["offset"], "cmp_delay0_rise_s": law["delay0_rise"],
              "cmp_delay0_fall_s": law["delay0_fall"], "cmp_tau_regen_s": law["tau_regen"]}

    edges = crossings(t, clock, supply / 2, rising=True)
    edges = edges[edges > FIRST_EDGE - 20e-9][:len(LEVELS_MV)]
    high, low, rise, fall = dac_figures(t, bit, dacp, dacn, currentp, currentn, edges, supply, vref)
    values.update(dac_ron_high_ohm=high, dac_ron_low_ohm=low, dac_delay_rise_s=rise, dac_delay_fall_s=fall)
    return values, law


def view(netlist, cell):
    """How the netlist holds a cell, from the comment above its subcircuit"""
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(f".subckt {cell} "):
            # Read every comment line above it, because signoff titles the project's own extraction twice
            above = index
            while above > 0 and lines[above - 1].startswith("*"):
                above -= 1
            comment = " ".join(lines[above:index]).lower()
            return "extracted layout" if "extracted" in comment else "schematic"
    raise MeasurementError(f"{netlist} holds no {cell}")


def measure(folder, workers=4):
    """Measure every model parameter at the corner of the environment, write folder/params.txt"""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = os.environ["SIGNOFF_TEMP"]
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set") from error
    views = ", ".join(f"{cell} from its {view(netlist, cell)}" for cell in ("integrator1", "integrator2"))
    print(f"params: corner {corner}, {views}", flush=True)

    # Run the decks in parallel, one ngspice thread each
    texts = decks(header, netlist)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, folder, name, text) for name, text in texts.items()}
        outputs = {name: future.result() for name, future in futures.items()}

    values = {"period_s": loop.PERIOD, "vref_v": vref}
    values["gain1"], values["swing1_v"] = loop_parameters(folder, "loop1", outputs["loop1"])
    values["gain2"], values["swing2_v"] = loop_parameters(folder, "loop2", outputs["loop2"])
    values.update(integrator_parameters(folder, outputs["integrators"]))
    comparator, law = comparator_parameters(folder, outputs["comparator"], supply, vref)
    values.update(comparator)

    comments = [
        f"natdsm model parameters at {corner} ({supply:g} V, {temperature} C), {views}",
        "x1 = v(x1n) - v(x1p) and x2 = v(x2p) - v(x2n) at the top level, because both integrators invert,",
        "so that x1 integrates vin - vdac and sum = summer_x1_weight*x1 + summer_x2_weight*x2 = v(sump) - v(sumn)",
        "the noise density is a .noise estimate",
    ]
    text = format_parameters(values, comments)
    with open(os.path.join(folder, FILE), "w") as handle:
        handle.write(text)
    print(text, end="", flush=True)
    return values


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError:
        sys.exit("params: SIGNOFF_DIR is not set")
    measure(folder)


if __name__ == "__main__":
    main()
