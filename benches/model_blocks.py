#!/usr/bin/env python3
"""Block runs that give the loop model its parameters, at one corner and mismatch sample.

Each run is an ngspice deck built from signoff's header ($SIGNOFF_HEADER: the corner's models,
temperature, seed and vdd), the blocks' netlists ($SIGNOFF_NETLIST, or the project's cell files
where a block is not in it) and a circuit part kept in benches/, in its own folder under the
run folder. Any ngspice error, a missing figure or a search that does not converge raises
BlockError: no parameter is ever defaulted.
"""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import tracking

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class BlockError(Exception):
    """A block run failed or gave no usable figure."""


def absolute_includes(text):
    """The project's relative .include lines, made absolute (decks run in their own folders)."""
    return re.sub(r"^(\.include\s+)(cells|benches)/", lambda m: f"{m.group(1)}{ROOT}/{m.group(2)}/",
                  text, flags=re.M)


def ngspice(folder, title, body, extra_includes=()):
    """Run one deck in folder; return its log. Fails on a non-zero exit or an error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BlockError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    lines = [f"* {title}", f".include {header}"]
    lines += [f".include {path}" for path in netlist.split()]
    lines += [f".include {path}" for path in extra_includes]
    lines.append(absolute_includes(body))
    (folder / "run.sp").write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BlockError(f"{folder}: ngspice exit {done.returncode}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "timestep too small" in low or "simulation(s) aborted" in low:
            raise BlockError(f"{folder}: {line.strip()}")
    return log


def figures(log, names, where):
    """The named 'name = value' figures of a log, as floats; a missing or garbled one fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BlockError(f"{where}: no figure {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BlockError(f"{where}: {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise BlockError(f"{where}: {name} is {found[name]}")
    return values


def read_wrdata(path):
    """A wrdata table (single scale, vector names) as a dict of arrays."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockError(f"can't read {path}: {error.strerror}") from None
    if len(rows) < 3:
        raise BlockError(f"{path} has no data")
    names = rows[0]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise BlockError(f"{path}: a value is not a number") from None
    if data.shape[1] != len(names):
        raise BlockError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


# ---- comparator slices: trip points and delays, eight slices searched together ----

SLICES = range(1, 9)
EVAL_AT = 44e-9          # the decision's clkc edge in benches/model_slices.spice
CMS = 0.7                # comparators' input common mode (V)


def _slice_deck(control):
    body = (ROOT / "benches/model_slices.spice").read_text()
    return body + "\n.control\n" + control + "\n.endc\n"


def _slice_includes():
    return [STDCELLS, ROOT / "cells/comp_slice.spice", ROOT / "cells/ladder.spice"]


def _y2_alters(first, second):
    """alter lines that set each slice's y2 (mV): first evaluation, then the decision."""
    lines = []
    for k in SLICES:
        a, b = first[k] / 1000, second[k] / 1000
        for side, sign in (("vyp", 1), ("vyn", -1)):
            lines.append(f"alter @v.xm{k}.{side}[pulse] = [ {CMS + sign * a / 2:.7f} "
                         f"{CMS + sign * b / 2:.7f} 35n 2n 2n 1u 2u ]")
    return lines


def _decisions(folder, cases, tag):
    """One ngspice run: for each case (r, first, second) a transient; returns the tables."""
    saves = " ".join(f"v(xm{k}.xs.op) v(xm{k}.xs.on) v(d{k}) v(db{k})" for k in SLICES)
    control = ["set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
               "op",
               "let vdd0 = v(vdd)",
               "echo \"vdd_op = $&vdd0\""]
    for k in SLICES:
        control.append(f"let tap{k} = (v(t{k}) - v(t{9 - k})) * 1000")
        control.append(f"echo \"tap{k}_mv = $&tap{k}\"")
    control.append("destroy all")
    control.append(f"save v(clkc) {saves}")
    for index, (r, first, second) in enumerate(cases):
        control.append(f"alter vr dc = {r}")
        control += _y2_alters(first, second)
        control.append("tran 2n 47n")
        control.append(f"wrdata {tag}_{index}.txt v(clkc) {saves}")
        control.append("destroy all")
    log = ngspice(folder, "model block run: comparator slices", _slice_deck("\n".join(control)),
                  _slice_includes())
    names = ["vdd_op"] + [f"tap{k}_mv" for k in SLICES]
    values = figures(log, names, folder)
    tables = [read_wrdata(Path(folder) / f"{tag}_{index}.txt") for index in range(len(cases))]
    return values, tables


def _latch_value(table, k, rsign, vdd):
    """Sign-corrected latch differential of slice k when its common mode falls to 0.6 vdd in
    the decision (positive: y2 above the trip point), at least 1 uV with the decision's sign."""
    t = table["time"]
    op, on = table[f"v(xm{k}.xs.op)"], table[f"v(xm{k}.xs.on)"]
    dl = (on - op) * rsign
    cm = (on + op) / 2
    sign = 1.0 if dl[-1] >= 0 else -1.0
    value = dl[-1]
    for i in range(1, len(t)):
        if t[i - 1] > EVAL_AT and cm[i] < 0.6 * vdd:
            frac = (0.6 * vdd - cm[i - 1]) / (cm[i] - cm[i - 1])
            value = dl[i - 1] + frac * (dl[i] - dl[i - 1])
            break
    if value * sign <= 0:
        value = sign * 1e-6
    return value


def _search(guess):
    """Regula falsi (Illinois) on one slice's trip point, as in comparator_threshold: a
    coroutine that yields the next y2 (mV) and receives the latch value there; returns the
    trip point (mV)."""
    width = 6.0
    for _ in range(4):
        ya, yb = guess - width, guess + width
        fa = yield ya
        fb = yield yb
        if fa * fb < 0:
            break
        width *= 3
    else:
        raise BlockError(f"no bracket within 162 mV of {guess:.1f} mV")
    slope = abs((fb - fa) / (yb - ya))
    for _ in range(10):
        yc = yb - fb * (yb - ya) / (fb - fa)
        fc = yield yc
        if fc * fb < 0:
            ya, fa = yb, fb
        else:
            fa = fa / 2
        yb, fb = yc, fc
        if abs(yb - ya) < 0.05 or abs(fc) < 0.02 * slope:
            return yb - fb / slope
    raise BlockError(f"search from {guess:.1f} mV did not converge")


def _taps(folder):
    values, _ = _decisions(folder, [], "t")
    return values["vdd_op"], {k: values[f"tap{k}_mv"] for k in SLICES}


def taps(folder):
    """Each slice's tap pair t_k - t_(9-k) (mV) at the operating point, no search."""
    return _taps(folder)[1]


def slices(folder):
    """Trip points (mV) of the eight slices in both DEM states, their taps and delays (ns)."""
    folder = Path(folder)
    vdd, taps = _taps(folder / "taps")
    searches, current, trips = {}, {}, {}
    for r in (0, 1):
        for k in SLICES:
            gen = _search(taps[k])
            searches[(r, k)] = gen
            current[(r, k)] = next(gen)
    rounds = 0
    while searches:
        rounds += 1
        if rounds > 40:
            raise BlockError("slice searches: too many rounds")
        cases = []
        for r in (0, 1):
            ys = {k: current.get((r, k), trips.get((r, k), taps[k])) for k in SLICES}
            cases.append((r * vdd, ys, ys))
        _, tables = _decisions(folder / f"round{rounds}", cases, "d")
        for (r, k), gen in list(searches.items()):
            value = _latch_value(tables[r], k, 1 - 2 * r, vdd)
            try:
                current[(r, k)] = gen.send(value)
            except StopIteration as stop:
                trips[(r, k)] = stop.value
                del searches[(r, k)]
                current.pop((r, k), None)
            except BlockError as error:
                raise BlockError(f"slice {k}, r = {r}: {error}") from None
    # delays at 10 mV overdrive from the trip point, both directions, both states; the first
    # evaluation, straight after the operating point, presets the other state at 30 mV
    cases = []
    for r in (0, 1):
        for direction in (1, -1):
            first = {k: trips[(r, k)] - direction * 30 for k in SLICES}
            second = {k: trips[(r, k)] + direction * 10 for k in SLICES}
            cases.append((r * vdd, first, second))
    _, tables = _decisions(folder / "delay", cases, "v")
    delays = {k: 0.0 for k in SLICES}
    for (r, direction), table in zip([(r, d) for r in (0, 1) for d in (1, -1)], tables):
        t = table["time"]
        clk = table["v(clkc)"]
        edge = _crossing(t, clk, vdd / 2, EVAL_AT - 1e-9, rising=True)
        for k in SLICES:
            d, db = table[f"v(d{k})"], table[f"v(db{k})"]
            want_high = direction > 0
            if (d[-1] > vdd / 2) != want_high or (db[-1] > vdd / 2) == want_high:
                raise BlockError(f"slice {k}, r = {r}: wrong decision at 10 mV overdrive")
            td = _crossing(t, d, vdd / 2, edge, rising=want_high)
            tdb = _crossing(t, db, vdd / 2, edge, rising=not want_high)
            delays[k] = max(delays[k], max(td, tdb) - edge)
    return {"taps": taps, "trip0": {k: trips[(0, k)] for k in SLICES},
            "trip1": {k: trips[(1, k)] for k in SLICES},
            "delay_ns": {k: delays[k] * 1e9 for k in SLICES}, "rounds": rounds, "vdd": vdd}


def _crossing(t, v, level, after, rising):
    """The first crossing after `after` (benches/tracking.py finds them)."""
    found = next((x for x in tracking.crossings(t, v, level, rising) if x > after), None)
    if found is not None:
        return found
    raise BlockError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e9:.1f} ns")


# ---- OTAs in their integrators: gain, loop bandwidth, swing, noise ----

def _ota_loop_parts():
    text = (ROOT / "benches/ota_loop.sp").read_text()
    lines = text.splitlines()
    if not lines or ".control" not in text:
        raise BlockError("benches/ota_loop.sp: no circuit and control parts")
    # the flash on y2 comes from signoff's netlist (its extraction)
    if ".include cells/flash.spice\n" not in text:
        raise BlockError("benches/ota_loop.sp: no line '.include cells/flash.spice'")
    text = text.replace(".include cells/flash.spice\n", "", 1)
    lines = text.splitlines()
    body = "\n".join(lines[1:])          # the title line is ours
    circuit = body[:body.index(".control")]
    return body, circuit


# the operating point, then the phases held in p2 (the OTA loops' integrating phase)
_P2_HELD = """
.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let vv = v(vdds)
set vddv = "$&vv"
alter vph1 dc = 0
alter vph1b dc = $vddv
alter vph2 dc = $vddv
alter vph2b dc = 0
"""


def otas(folder):
    """Each integrator's OTA gain and loop unity-gain frequency in its integrating phase (p2),
    from benches/ota_loop.sp; its output swing and input-referred noise density from the same
    circuit with the phases static at p2. A sample's input offset would drive the open loop's
    outputs to a rail through the chokes that set the summing nodes' DC levels, so each OTA is
    first nulled: a DC sweep of its input source (differential output against input; the swing
    is the output where the incremental gain has fallen to half its largest), the input that
    zeroes the output, and then .noise there and ota_loop's analyses with that input held."""
    folder = Path(folder)
    body, circuit = _ota_loop_parts()
    control = _P2_HELD + f"""{_null_and_noise(1)}
{_null_and_noise(2)}
.endc
"""
    log = ngspice(folder / "swing", "model block run: OTA null, swing and noise", circuit + control,
                  [STDCELLS])
    nulls = figures(log, ["null1_v", "null2_v"], folder / "swing")
    held = "\n".join(f"alter vt{k}p dc = {nulls[f'null{k}_v']:.9g}" for k in (1, 2))
    body = body.replace(".control\nset noaskquit\n", ".control\nset noaskquit\n" + held + "\n", 1)
    if held not in body:
        raise BlockError("benches/ota_loop.sp: its control does not open with 'set noaskquit'")
    names = [f"int{k}_p2_{what}" for k in (1, 2) for what in ("a0_db", "ugf_mhz", "pm_deg")]
    loop = figures(ngspice(folder / "loop", "model block run: integrator loops", body, [STDCELLS]),
                   names, folder / "loop")
    result = {}
    for k in (1, 2):
        result[f"a0_{k}"] = 10 ** (loop[f"int{k}_p2_a0_db"] / 20)
        result[f"fu{k}"] = loop[f"int{k}_p2_ugf_mhz"] * 1e6
        result[f"pm{k}"] = loop[f"int{k}_p2_pm_deg"]
        result[f"null{k}"] = nulls[f"null{k}_v"]
        sweep = read_wrdata(folder / "swing" / f"swing{k}.txt")
        result[f"swing{k}"] = swing(sweep[next(iter(sweep))], sweep[f"v(y{k}p)"] - sweep[f"v(y{k}n)"])
        spectrum = read_wrdata(folder / "swing" / f"noise{k}.txt")
        result[f"noise{k}"] = (spectrum["frequency"], spectrum["inoise_spectrum"] ** 2)
    return result


def _null_and_noise(k):
    """Control lines: OTA k's DC sweep, its null held, .noise there."""
    return f"""dc vt{k}p -10m 10m 0.02m
wrdata swing{k}.txt v(y{k}p) v(y{k}n)
let vd = v(y{k}p) - v(y{k}n)
meas dc null{k} when vd=0
let nv = null{k}
echo "null{k}_v = $&nv"
alter vt{k}p dc = $&nv
destroy all
op
noise v(y{k}p,y{k}n) vt{k}p dec 20 1k 1g
setplot noise1
wrdata noise{k}.txt inoise_spectrum
destroy all"""


def swing(vin, vout):
    """Output swing (V, differential, the smaller side): the output where the incremental gain
    of a DC transfer has fallen to half its largest, on each side of the peak."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if len(vin) < 10 or len(vin) != len(vout):
        raise BlockError("swing: too few points")
    gain = np.abs(np.gradient(vout, vin))
    peak = int(np.argmax(gain))
    half = gain[peak] / 2
    right = next((i for i in range(peak, len(gain)) if gain[i] < half), None)
    left = next((i for i in range(peak, -1, -1) if gain[i] < half), None)
    if right is None or left is None:
        raise BlockError("swing: the output does not saturate within the sweep")

    def at_half(i, j):
        share = (gain[i] - half) / (gain[i] - gain[j])
        return abs(vout[i] + share * (vout[j] - vout[i]))
    return min(at_half(right - 1, right), at_half(left + 1, left))


# ---- DACs: unit capacitances of this sample, on-die references ----

def dacs(folder, clocks=12):
    """Each DAC unit's p- and n-side capacitance (F) at 1 MHz with the phases static at p2,
    from the change of each top plate's current when unit k alone takes its decision; and
    refp - refn on die (V), averaged over the second half of a run of `clocks` clocks with
    the phases running and the code stepping through 4, 8, 0, 5, 3, 7, 1, 6, 2, ..."""
    folder = Path(folder)
    body = (ROOT / "benches/model_dac.spice").read_text()
    control = ["set noaskquit", "option numdgt=10", "op", "let vv = v(vdd)", 'set vddv = "$&vv"',
               "alter @vp1[pulse] = [ 0 0 0 1n 1n 1u 2u ]",
               "alter @vp1b[pulse] = [ $vddv $vddv 0 1n 1n 1u 2u ]",
               "alter @vp2[pulse] = [ $vddv $vddv 0 1n 1n 1u 2u ]",
               "alter @vp2b[pulse] = [ 0 0 0 1n 1n 1u 2u ]",
               "alter @vp2e[pulse] = [ $vddv $vddv 0 1n 1n 1u 2u ]",
               "alter vrefp ac = 1"]
    for unit in range(0, 9):
        for k in SLICES:
            level = "$vddv" if k == unit else "0"
            control.append(f"alter @v.xb{k}.vd[dc] = {level}")
        control.append("ac lin 1 1meg 1meg")
        for dac in (1, 2):
            for side in ("p", "n"):
                control.append(f"let c = abs(imag(i(vt{dac}{side}))) / (2 * pi * 1e6)")
                control.append(f'echo "i{dac}{side}_{unit} = $&c"')
        control.append("destroy all")
    # the integrators' cs (an AC on vicm) and ci (an AC on their outputs), into the summing nodes
    control.append("alter vrefp ac = 0")
    for source, what in (("vvicm", "cs"), ("vo1p vo1n vo2p vo2n", "ci")):
        for name in source.split():
            control.append(f"alter {name} ac = 1")
        control.append("ac lin 1 1meg 1meg")
        for k in (1, 2):
            for side in "pn":
                control.append(f"let c = abs(imag(i(vs{k}{side}))) / (2 * pi * 1e6)")
                control.append(f'echo "{what}{k}{side} = $&c"')
        control.append("destroy all")
        for name in source.split():
            control.append(f"alter {name} ac = 0")
    # the switching run: a code a clock, set by pwl on each bit
    codes = [(4 + 5 * n) % 9 for n in range(clocks)]
    tclk = 62.5e-9
    control += ["alter @vp1[pulse] = [ 0 $vddv 0.1n 0.2n 0.2n 29.5n 62.5n ]",
                "alter @vp1b[pulse] = [ $vddv 0 0.1n 0.2n 0.2n 29.5n 62.5n ]",
                "alter @vp2[pulse] = [ 0 $vddv 31.1n 0.2n 0.2n 29.5n 62.5n ]",
                "alter @vp2b[pulse] = [ $vddv 0 31.1n 0.2n 0.2n 29.5n 62.5n ]",
                "alter @vp2e[pulse] = [ 0 $vddv 31.1n 0.2n 0.2n 29.2n 62.5n ]"]
    for k in SLICES:
        points = []
        for n, m in enumerate(codes):
            level = "$vddv" if k <= m else "0"
            points += [f"{n * tclk + 5e-9:.4e}", level, f"{(n + 1) * tclk + 4.9e-9:.4e}", level]
        control.append(f"alter @v.xb{k}.vd[pwl] = [ {' '.join(points)} ]")
    control.append(f"tran 0.5n {clocks * tclk:.4e}")
    control.append("let vspan = v(refp) - v(refn)")
    control.append(f"meas tran span avg vspan from={clocks * tclk / 2:.4e} to={clocks * tclk:.4e}")
    control.append('echo "ref_span = $&span"')
    log = ngspice(folder, "model block run: DACs", body + "\n.control\n" + "\n".join(control) + "\n.endc\n")
    names = [f"i{dac}{side}_{unit}" for dac in (1, 2) for side in "pn" for unit in range(9)]
    caps = [f"{what}{k}{side}" for what in ("cs", "ci") for k in (1, 2) for side in "pn"]
    values = figures(log, names + caps + ["ref_span"], folder)
    result = {"ref_span": values["ref_span"]}
    for what in ("cs", "ci"):
        for k in (1, 2):
            result[f"{what}{k}"] = (values[f"{what}{k}p"] + values[f"{what}{k}n"]) / 2
    for dac in (1, 2):
        for k in SLICES:
            result[f"c{dac}p_{k}"] = values[f"i{dac}p_{k}"] - values[f"i{dac}p_0"]
            result[f"c{dac}n_{k}"] = values[f"i{dac}n_0"] - values[f"i{dac}n_{k}"]
    return result


# ---- OTAs in their integrators: slew rate ----

SLEW_STEP = 0.4          # V differential at the OTA input: the pair fully steered
SLEW_EDGES = (2e-9, 62e-9)
SLEW_STOP = 122e-9


def slews(folder, nulls):
    """Each OTA's differential output slew rate (V/s) in its integrator at p2, the phases static:
    a step of SLEW_STEP on the loop's injection sources at the OTA's input, up and then down,
    with the input null of otas() held; the slower of the two directions."""
    folder = Path(folder)
    _, circuit = _ota_loop_parts()
    start, back = SLEW_EDGES
    for k in (1, 2):
        for side, sign, base in (("p", 1, nulls[k]), ("n", -1, 0.0)):
            old = f"vt{k}{side} g{k}{side} s{k}{side} dc 0 ac 0\n"
            if old not in circuit:
                raise BlockError(f"benches/ota_loop.sp: no line {old.strip()!r}")
            high = base + sign * SLEW_STEP / 2
            new = (f"vt{k}{side} g{k}{side} s{k}{side} dc 0 ac 0 pulse({base:.9g} {high:.9g} "
                   f"{start:.4g} 0.1n 0.1n {back - start - 0.1e-9:.4g} 1)\n")
            circuit = circuit.replace(old, new)
    control = _P2_HELD + f"""destroy all
tran 0.02n {SLEW_STOP:.4g} 0 0.05n
wrdata slew.txt v(y1p) v(y1n) v(y2p) v(y2n)
.endc
"""
    ngspice(folder, "model block run: OTA slew", circuit + control, [STDCELLS])
    table = read_wrdata(folder / "slew.txt")
    t = table["time"]
    return {f"sr{k}": slew_rate(t, table[f"v(y{k}p)"] - table[f"v(y{k}n)"], SLEW_EDGES)
            for k in (1, 2)}


def slew_rate(t, v, edges, low=0.2, high=0.6):
    """Slew rate (V/s) of a step response: after each edge, the slope between the output's first
    crossings of `low` and `high` of its way from its value at the edge to its value at the next
    edge (or the end), where it must have settled within 2 % for 5 ns; the smaller of the edges'
    slopes."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 10 or len(t) != len(v) or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise BlockError("slew: garbled waveform")
    ends = list(edges[1:]) + [t[-1]]
    rates = []
    for edge, end in zip(edges, ends):
        if not t[0] <= edge < end <= t[-1]:
            raise BlockError(f"slew: no waveform from {edge * 1e9:.1f} to {end * 1e9:.1f} ns")
        v0 = float(np.interp(edge, t, v))
        step = float(np.interp(end, t, v)) - v0
        if abs(step) < 1e-3:
            raise BlockError(f"slew: the output does not move after {edge * 1e9:.1f} ns")
        if abs(float(np.interp(end - 5e-9, t, v)) - v0 - step) > 0.02 * abs(step):
            raise BlockError(f"slew: the step after {edge * 1e9:.1f} ns does not settle before the next")
        rising = step > 0
        ta = _crossing(t, v, v0 + low * step, edge, rising)
        tb = _crossing(t, v, v0 + high * step, edge, rising)
        if not ta < tb <= end:
            raise BlockError(f"slew: no {low:.0%} to {high:.0%} rise after {edge * 1e9:.1f} ns")
        rates.append((high - low) * abs(step) / (tb - ta))
    return min(rates)
