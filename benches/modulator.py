#!/usr/bin/env python3
"""Whole-core benches on transistors."""

import argparse
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fanmash import dsp, ideal, measure, model, trim               # noqa: E402
from fanmash.ngspice import Session, progress, signoff_environment   # noqa: E402

# A 1 ns step limit left +-1.5% of numerical error on single ring periods;
# 200 ps leaves about 0.05%, which the count window averages further.
MAX_STEP = "200p"
# Conversion and start-up read bits and settling, not ring periods, and the
# circuit's own edges set most of their steps anyway.
COARSE_STEP = "500p"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLOCK_PERIOD = 12.5e-9
FIRST_EDGE = 5e-9
FS1_EDGES = 8
VCM = 0.9
FULL_SCALE_V = 1.2
SUPPLY_RANGE = (1.7, 1.8, 1.9)
GAIN_LIMIT_PCT = 0.8

# bench controls, each a PWL source behind 50 ohm
CONTROLS = ["rst_n", "mode_conv", "cal_drive", "cal_dir", "cal_clamp", "cal_r",
            "int_rst", "in_en"]

# count window of the short calibration run, in CLK cycles; the window opens
# 75 ns into hold, twice the integrator's settling time to 0.1%, and spans
# three periods of a ring down to 9.2 MHz, so that whatever its phase at least
# two whole periods lie between its first and last rising edge
SETTLE_EDGES = 6
WINDOW_EDGES = 26
# the untrimmed trial at code 64 runs a ring down to about 5 MHz at ff_hot
UNTRIMMED_WINDOW_EDGES = 64
# The search's first trial, both rings at code 0, only predicts the code. Its
# gain is 24 to 56% of the target's (slow_hot to fast_cold), so at the levels
# each ring runs within 1.8 to 4.2 MHz of its centre of about 20 MHz, and 20
# cycles hold three periods of a ring down to 12 MHz.
PREDICTION_WINDOW_EDGES = 20


def edge(k):
    return FIRST_EDGE + k * CLOCK_PERIOD


def mid(k):
    return edge(k) + CLOCK_PERIOD / 2


WHOLE_CORE = """
xdut vinp vinn vcm vrefp vrefn ibias clk rst_n mode_conv cal_drive cal_dir cal_clamp cal_r
+ int_rst in_en {trim_pins} y1 clk1 y2p y2n vdda vddd 0 fanmash_core

* next-stage loads on the outputs
xly1 y1 0 0 vddd vddd ly1 sky130_fd_sc_hd__inv_1
xlclk1 clk1 0 0 vddd vddd lclk1 sky130_fd_sc_hd__inv_1
xly2p y2p 0 0 vddd vddd ly2p sky130_fd_sc_hd__inv_1
xly2n y2n 0 0 vddd vddd ly2n sky130_fd_sc_hd__inv_1
"""

# The calibration needs no quantizer, so its bench drives the DAC decision itself.
CALIBRATION_PATH = """
xclk clk 0 0 vddd vddd clkb sky130_fd_sc_hd__clkbuf_4
xbias ibias ib_ota ib_vtoi ib_vco vdda 0 fanmash_bias
xfb vinp vinn vcm vrefp vrefn clkb y1b mode_conv cal_drive cal_dir cal_clamp cal_r int_rst
+ in_en ib_ota outp outn vdda vddd 0 fanmash_feedback
xrings outp outn vcm {trim_pins} ib_vtoi ib_vco rp rn vdda 0 fanmash_rings

* first sampler of each ring as its load
xsp1 clkb rp 0 0 vddd vddd sp1 sky130_fd_sc_hd__dfxtp_1
xsn1 clkb rn 0 0 vddd vddd sn1 sky130_fd_sc_hd__dfxtp_1
"""

PROBES = {
    "core": {"outp": "xdut.outp", "outn": "xdut.outn", "rp": "xdut.xs2.rp", "rn": "xdut.xs2.rn"},
    "calibration": {"outp": "outp", "outn": "outn", "rp": "rp", "rn": "rn"},
}


def deck_text(header, netlist, vdd, vddd, circuit):
    trims = "\n".join(
        f"vt{ring}{bit} t{ring}{bit}_s 0 0\nrt{ring}{bit} t{ring}{bit}_s t{ring}{bit} 1k"
        for ring in "pn" for bit in range(7))
    names = CONTROLS + (["y1b"] if circuit == "calibration" else [])
    controls = "\n".join(
        f"v{name} {name}_s 0 pwl(0 0 1 0)\nr{name} {name}_s {name} 50" for name in names)
    body = (WHOLE_CORE if circuit == "core" else CALIBRATION_PATH).format(
        trim_pins=" ".join(f"t{ring}{bit}" for ring in "pn" for bit in range(7)))
    return f"""* fanmash {circuit}
.include {header}
.include {netlist}
.include {ROOT}/spice/fanmash_core.spice
.option klu

* supplies through their source resistance
vdda vdda_s 0 pwl(0 {vdd} 1 {vdd})
rdda vdda_s vdda 0.2
vddd vddd_s 0 pwl(0 {vddd} 1 {vddd})
rddd vddd_s vddd 0.2

* references and common mode from the reference buffer, decoupled
vrefp vrefp_s 0 pwl(0 1.5 1 1.5)
rrefp vrefp_s vrefp 20
crefp vrefp 0 50p
vrefn vrefn_s 0 pwl(0 0.3 1 0.3)
rrefn vrefn_s vrefn 20
crefn vrefn 0 50p
vcm vcm_s 0 pwl(0 {VCM} 1 {VCM})
rcm vcm_s vcm 20
ccm vcm 0 50p

* bias current into the pin from its own supply
vbias bias_s 0 pwl(0 {vdd} 1 {vdd})
ibias bias_s ibias 10u
rbias bias_s ibias 10meg

* differential input through 50 ohm
vinp vinp_s 0 {VCM}
rinp vinp_s vinp 50
vinn vinn_s 0 {VCM}
rinn vinn_s vinn 50

* fs2 clock with 100 ps edges
vclk clk_s 0 pulse(0 {vddd} {FIRST_EDGE - 50e-12} 100p 100p {CLOCK_PERIOD / 2 - 100e-12} {CLOCK_PERIOD})
rclk clk_s clk 50

{controls}

{trims}
{body}
.end
"""


class Core:
    """The whole core, or the calibration path, in one ngspice session."""

    def __init__(self, run_dir, vdd, vddd, header, netlist, circuit="core", tag="",
                 session=None):
        self.vdd = vdd
        self.vddd = vddd
        self.circuit = circuit
        self.run_dir = run_dir
        self.header = header
        self.netlist = netlist
        self.probes = PROBES[circuit]
        path = os.path.join(run_dir, f"{circuit}{tag}.sp")
        with open(path, "w") as handle:
            handle.write(deck_text(header, netlist, vdd, vddd, circuit))
        if session is None:
            self.log = open(os.path.join(run_dir, "ngspice.log"), "w")
            session = Session(self.log)
        self.session = session
        self.session.load(path)
        self.runs = 0
        self.levels = {}
        self.temperature = float(os.environ.get("SIGNOFF_TEMP", 27))

    def at_temperature(self, temperature):
        """The same circuit and seed in a new session loaded at another temperature."""
        with open(self.header) as handle:
            text = handle.read()
        lines = [line for line in text.splitlines() if not line.lower().startswith(".temp")]
        header = os.path.join(self.run_dir, f"header_{temperature:g}.spice")
        with open(header, "w") as handle:
            handle.write("\n".join(lines + [f".temp {temperature}", ""]))
        # the new deck becomes the session's current circuit
        moved = Core(self.run_dir, self.vdd, self.vddd, header, self.netlist, self.circuit,
                     tag=f"_{temperature:g}", session=self.session)
        moved.temperature = temperature
        return moved

    def set_supply(self, level):
        """Both supplies at one level; the logic thresholds follow."""
        for name in ("vdda", "vddd", "vbias"):
            self.session.command(f"alter @{name}[pwl] = [ 0 {level} 1 {level} ]")
        self.vdd = self.vddd = level

    def set_trim(self, code_p, code_n):
        for ring, code in (("p", code_p), ("n", code_n)):
            for bit in range(7):
                level = self.vddd if (code >> bit) & 1 else 0.0
                self.session.command(f"alter vt{ring}{bit} dc = {level}")

    def set_controls(self, events):
        """events: name -> list of (time, level) steps; levels are 0 or 1."""
        names = CONTROLS + (["y1b"] if self.circuit == "calibration" else [])
        for name in names:
            points = [0.0, 0.0]
            level = 0
            for when, value in sorted(events.get(name, [])):
                if when == 0:
                    points = [0.0, value * self.vddd]
                else:
                    points += [when, level * self.vddd, when + 100e-12, value * self.vddd]
                level = value
            values = " ".join(f"{p:.6g}" for p in points)
            self.session.command(f"alter @v{name}[pwl] = [ {values} ]")

    def set_input(self, differential, frequency=0.0):
        half = differential / 2
        for name, sign in (("vinp", 1), ("vinn", -1)):
            if frequency:
                self.session.command(f"alter @{name}[sin] = [ {VCM} {sign * half} {frequency} 0 ]")
            else:
                self.session.command(f"alter {name} dc = {VCM + sign * half}")

    def transient(self, stop, saves, max_step=None):
        """Run and return the saved nodes under their short names."""
        nodes = [self.probes.get(name, name) for name in saves]
        self.session.command("destroy all")
        self.session.command("save " + " ".join(nodes))
        started = time.process_time()
        self.session.command(f"tran 20p {stop:.6g} 0 {max_step or MAX_STEP}")
        self.runs += 1
        progress(f"  transient {self.runs}: {stop * 1e6:.3f} us in "
                 f"{time.process_time() - started:.1f} s of CPU time")
        data = {name: self.session.vector(node) for name, node in zip(saves, nodes)}
        data["time"] = self.session.vector("time")
        return data


# The reset switch discharges C with a time constant of about 12 ns at ss_cold,
# so a level that follows another in one transient is reset for 8 CLK cycles
# (about 8 time constants); 2 cycles left 2 mV of the previous level.
RESET_EDGES = 8


def level_events(start, direction, cycles=FS1_EDGES):
    """Reset, `cycles` CLK periods of DAC drive, one of clamp, then hold.

    Steps land mid-cycle and the control flops take them at the next edge, so
    the drive lasts from edge start + 3 to edge start + 3 + cycles, and the
    hold starts one edge later (start + HOLD_EDGE for one fs1 period).
    """
    end = start + 2 + cycles
    events = {"int_rst": [(max(mid(start - RESET_EDGES + 1), 0), 1), (mid(start + 1), 0)]}
    if not cycles:
        events["cal_clamp"] = [(mid(start - 1), 1), (mid(end + 1), 0)]
    else:
        events["cal_clamp"] = [(mid(start - 1), 1), (mid(start + 2), 0), (mid(end), 1),
                               (mid(end + 1), 0)]
        events["cal_r"] = [(mid(start + 2), 1), (mid(end), 0)]
        events["cal_drive"] = [(mid(start + 2), 1), (mid(end), 0)]
        events["cal_dir"] = [(mid(start + 2), direction), (mid(end), 0)]
    return events


# reset released at once, integrator held in reset from the start
START = {"rst_n": [(mid(0), 1)], "int_rst": [(0, 1)], "cal_clamp": [(0, 1)]}


def merge(*event_sets):
    merged = {}
    for events in event_sets:
        for name, steps in events.items():
            merged.setdefault(name, []).extend(steps)
    return merged


HOLD_EDGE = 12
def calibration_run(core, code_p, code_n, window=WINDOW_EDGES):
    """Counts at levels A and B, scaled to the 16384-cycle window.

    Returns C_A - C_B, the held levels, each ring's part of C_A - C_B and
    each ring's count at each level. Runs are kept by code, temperature and supply, so a repeated setting is
    not simulated twice.
    """
    key = (code_p, code_n, core.temperature, core.vdd, window)
    if key not in core.levels:
        core.levels[key] = _calibration_transient(core, code_p, code_n, window)
    return core.levels[key]


def _calibration_transient(core, code_p, code_n, window):
    level_edges = HOLD_EDGE + SETTLE_EDGES + window
    start_a = 2
    start_b = start_a + level_edges + RESET_EDGES - 1
    events = merge(START, level_events(start_a, 1), level_events(start_b, 0))
    core.set_controls(events)
    core.set_trim(code_p, code_n)
    core.set_input(0.0)
    stop = edge(start_b + level_edges)
    data = core.transient(stop, ["rp", "rn", "outp", "outn"])

    counts = {}
    states = {}
    for level, start in (("a", start_a), ("b", start_b)):
        first = edge(start + HOLD_EDGE + SETTLE_EDGES)
        last = edge(start + HOLD_EDGE + SETTLE_EDGES + window)
        for ring in ("p", "n"):
            f = measure.frequency(data["time"], data[f"r{ring}"], core.vdd / 2,
                                  first, last, least_periods=2)
            counts[level + ring] = measure.counts_in_window(f)
        inside = (data["time"] >= first) & (data["time"] <= last)
        states[level] = float(np.mean(data["outp"][inside] - data["outn"][inside]))
    # each ring's part of C_A - C_B
    parts = (counts["ap"] - counts["bp"], counts["bn"] - counts["an"])
    return sum(parts), states, parts, counts


SWEEP_CYCLES = (-15, -11, -7, -4, 0, 4, 7, 11, 15)


def sweep_window(cycles):
    """CLK cycles that hold three periods of the slower ring at a held state.

    The floor is 4 MHz at 1.875 units and rises by 5 MHz a unit toward the
    centre, below the 7.5 MHz a unit that each ring runs at the kept code. A
    ring slower than its floor leaves too few edges, and the bench stops.
    """
    floor = 4e6 + 5e6 * (1.875 - abs(cycles) / FS1_EDGES)
    return math.ceil(3 / floor / CLOCK_PERIOD - 1e-9)


def linearity_sweep(core, code, split, sweep=SWEEP_CYCLES):
    """Ring frequencies at held states from -1.875 to +1.875 units.

    Each state is made as the calibration makes its levels, with a drive of
    a whole number of CLK cycles, so the sweep follows the corner's own unit.
    """
    core.set_trim(code, code + split)
    core.set_input(0.0)
    points = []
    for cycles in sweep:
        start = 2
        hold = start + 4 + abs(cycles)
        core.set_controls(merge(START, level_events(start, int(cycles > 0), abs(cycles))))
        first = edge(hold + SETTLE_EDGES)
        last = edge(hold + SETTLE_EDGES + sweep_window(cycles))
        data = core.transient(last, ["rp", "rn", "outp", "outn"])
        inside = (data["time"] >= first) & (data["time"] <= last)
        state = float(np.mean(data["outp"][inside] - data["outn"][inside]))
        rings = [measure.frequency(data["time"], data[f"r{ring}"], core.vdd / 2, first, last,
                                   least_periods=2) for ring in "pn"]
        # the quantizer's DFF and XOR see both edges only if each phase outlasts a CLK period
        phase = min(measure.shortest_phase(data["time"], data[f"r{ring}"], core.vdd / 2, first,
                                           last) for ring in "pn")
        progress(f"  {cycles:+3d} cycles: state {state:+.4f} V, rings {rings[0] / 1e6:.3f} "
                 f"and {rings[1] / 1e6:.3f} MHz, shortest phase {phase * 1e9:.2f} ns")
        points.append((state, *rings, phase))
    return np.array(points)


def linearity_figures(points, level_unit):
    states, ring_p, ring_n, phases = points.T
    units = states / level_unit
    figures = {f"state_units_{index}": value for index, value in enumerate(units)}
    figures["deviation_p_pct_span"] = measure.line_deviation_pct_span(units, ring_p)
    figures["deviation_n_pct_span"] = measure.line_deviation_pct_span(units, ring_n)

    # the recombination reads only the difference of the two rings
    figures["deviation_pct_span"] = measure.line_deviation_pct_span(units, ring_p - ring_n)
    figures["fmin_mhz"] = float(min(ring_p.min(), ring_n.min())) / 1e6
    figures["fmax_mhz"] = float(max(ring_p.max(), ring_n.max())) / 1e6
    figures["phase_min_ns"] = float(phases.min()) * 1e9
    figures["f0_p_mhz"] = float(ring_p[len(ring_p) // 2]) / 1e6
    figures["f0_n_mhz"] = float(ring_n[len(ring_n) // 2]) / 1e6
    slope = np.polyfit(units, ring_p - ring_n, 1)[0]
    figures["gain_mhz_per_unit"] = float(slope) / 2e6
    return figures


def search(core):
    """Kept trim, split and count, with the held levels of the last trial.

    The levels do not depend on the trim, which acts on stage 2 alone.
    """
    held = {}

    def measure_codes(code_p, code_n):
        window = PREDICTION_WINDOW_EDGES if code_p == code_n == 0 else WINDOW_EDGES
        difference, states, parts, _ = calibration_run(core, code_p, code_n, window)
        progress(f"  codes {code_p}/{code_n}: C_A - C_B = {difference} ({parts[0]} + "
                 f"{parts[1]}), levels {states['a']:+.5f} and {states['b']:+.5f} V")
        held.update(states)
        return parts

    code, split, difference = trim.search(measure_codes)
    return code, split, difference, held


# The lag transient holds the integrator in reset until edge LAG_START, so
# each ring runs about 8 periods at its centre after the 150 ns that its
# start-up takes. The fit skips the ring edges from the drive's start until
# LAG_SETTLE after its end, about six time constants of the trim mirrors'
# gate nodes, because the path is a low-pass and not a pure delay; the
# settled phase offset gives its mean delay, which is what a fixed alignment
# sees in band. The hold then leaves about 6 periods of the slower ring.
LAG_START = 40
LAG_HOLD_EDGES = 56
LAG_SETTLE = 150e-9
LAG_FIT_FROM = 150e-9
LAG_SEARCH = (-25e-9, 100e-9)


def lag_run(core, code):
    """Both rings at one code: reset, one fs1 period of drive to level A, hold."""
    core.set_controls(merge(START, level_events(LAG_START, 1)))
    core.set_trim(code, code)
    core.set_input(0.0)
    stop = edge(LAG_START + HOLD_EDGE + LAG_HOLD_EDGES)
    return core.transient(stop, ["rp", "rn", "outp", "outn"])


def lag_skip(start=LAG_START):
    """Span of ring edges left out of the fit: the drive and its settling."""
    return edge(start + 3), edge(start + 3 + FS1_EDGES) + LAG_SETTLE


def ring_lags(data, threshold, skip, start=LAG_FIT_FROM, search=LAG_SEARCH):
    """Delay from the state outp - outn to each ring's phase.

    Ring P must speed up with the state and ring N slow down; a gain of the
    wrong sign means swapped or dead rings and fails.
    """
    state = data["outp"] - data["outn"]
    figures = {}
    residuals = []
    for ring, sign in (("p", 1), ("n", -1)):
        edges = measure.rising_edges(data["time"], data[f"r{ring}"], threshold)
        tau, gain, residual = measure.phase_delay(data["time"], state, edges[edges >= start],
                                                  *search, skip=skip)
        if gain * sign <= 0:
            raise ValueError(f"ring {ring.upper()} gain {gain:+.4g} Hz/V has the wrong sign")
        progress(f"  ring {ring.upper()}: lag {tau * 1e9:.3f} ns, gain {gain / 1e6:+.3f} MHz/V, "
                 f"residual {residual:.2e} periods")
        figures[f"lag_{ring}_ns"] = tau * 1e9
        figures[f"gain_{ring}_mhz_per_v"] = gain / 1e6
        residuals.append(residual)
    figures["lag_ns"] = (figures["lag_p_ns"] + figures["lag_n_ns"]) / 2
    figures["lag_fit_residual"] = max(residuals)
    return figures


def stage2_lag(core):
    """Lag at the code that the search's first trial predicts."""
    progress("first trial of the search, both rings at code 0")
    difference = calibration_run(core, 0, 0, PREDICTION_WINDOW_EDGES)[0]
    # the search keeps code 0 when code 0 already counts above the target
    code = 0 if difference > trim.TARGET else trim.predicted_code(0, difference)
    progress(f"C_A - C_B = {difference} at code 0, predicted code {code}")
    figures = {"trim_code": code}
    figures.update(ring_lags(lag_run(core, code), core.vdd / 2, lag_skip()))

    # the recombination reads y2P - y2N, so the two rings' mean lag counts
    figures["lag_error_ns"] = figures["lag_ns"] - dsp.STAGE2_LAG_S * 1e9
    return figures


def conversion_run(core, differential, frequency, fs1_cycles, edges=True, max_step=COARSE_STEP):
    """Run conversion and return the three streams, one value per fs2 interval.

    With edges, also the largest difference, either ring, between the ring
    output's crossings and the ones of its XOR stream over the record.
    """
    first = 7 + FS1_EDGES * CONVERSION_WARMUP
    intervals = FS1_EDGES * fs1_cycles + 22
    events = {"rst_n": [(mid(0), 1)], "int_rst": [(0, 1), (mid(3), 0)],
              "mode_conv": [(0, 1)], "in_en": [(0, 1)]}
    core.set_controls(events)
    core.set_input(differential, frequency)
    stop = edge(first + intervals + 1) + 1e-9
    saves = ["y1", "y2p", "y2n", "outp", "outn", "i(vdda)", "i(vddd)"]
    data = core.transient(stop, saves + (["rp", "rn"] if edges else []), max_step)

    # y1 and the XOR bits describe the interval that ends at the sampling edge
    ends = edge(np.arange(first + 1, first + intervals + 1))
    threshold = core.vddd / 2
    y1 = 2 * measure.sample_bits(data["time"], data["y1"], threshold, ends - 2e-9) - 1
    y2p = measure.sample_bits(data["time"], data["y2p"], threshold, ends + CLOCK_PERIOD - 2e-9)
    y2n = measure.sample_bits(data["time"], data["y2n"], threshold, ends + CLOCK_PERIOD - 2e-9)

    window = (data["time"] >= edge(first)) & (data["time"] <= ends[-1])
    t = data["time"][window]
    current = -(data["i(vdda)"][window] + data["i(vddd)"][window])
    idd = float(np.trapezoid(current, t) / (t[-1] - t[0]))
    state = data["outp"][window] - data["outn"][window]

    # the DAC drives against the decision
    bounds = np.concatenate([[ends[0] - CLOCK_PERIOD], ends])
    states = interval_states(core, data, bounds)

    # each XOR bit reports the ring's sampled change over one interval, so a
    # phase shorter than a CLK period loses two crossings
    missed = None
    rate = None
    if edges:
        missed = max((measure.missed_edges(data["time"], data[ring], core.vdd / 2, bounds, bits)
                      for ring, bits in (("rp", y2p), ("rn", y2n))), key=abs)

        # y2P - y2N density over 512 intervals from the ring crossings themselves,
        # without the one-count steps of the XOR stream's ends; the window ends
        # 16 intervals early, so that a ring down to 4 MHz crosses after it
        start, stop = bounds[-DENSITY_INTERVALS - 17], bounds[-17]
        rate = CLOCK_PERIOD * (
            measure.crossing_rate(data["time"], data["rp"], core.vdd / 2, start, stop)
            - measure.crossing_rate(data["time"], data["rn"], core.vdd / 2, start, stop))
    return y1, y2p, y2n, idd, float(np.max(np.abs(state))), states, -y1, missed, rate


def interval_states(core, data, starts):
    """Differential state at each interval boundary."""
    state = data["outp"] - data["outn"]
    return np.interp(starts, data["time"], state)


# the DC benches' pulse density is read over the last 64 fs1 periods
DENSITY_INTERVALS = 512

RECORD_LEVEL_FS = 0.25
# 120 intervals after the first period, for 17 unknowns of the regression
RECORD_PERIODS = 16


def conversion_record(core, periods=RECORD_PERIODS, rings=False):
    """State and DAC drive of a conversion on the calibration path.

    The bench drives the DAC decision with a dithered first-order pattern for
    a DC input of RECORD_LEVEL_FS, switching where the retiming flop would, so
    the integrator sees conversion with its input and DAC both connected.
    With rings, the saved waveforms of the state and both ring outputs
    follow.
    """
    pattern = ideal.first_stage_drive(RECORD_LEVEL_FS * 0.8, periods)
    first = 7
    decisions = [(edge(first + FS1_EDGES * period) + 300e-12, int(value > 0))
                 for period, value in enumerate(pattern)]
    events = {"rst_n": [(mid(0), 1)], "int_rst": [(0, 1), (mid(3), 0)],
              "mode_conv": [(0, 1)], "in_en": [(0, 1)], "y1b": decisions}
    core.set_controls(events)
    core.set_input(RECORD_LEVEL_FS * FULL_SCALE_V)
    stop = edge(first + FS1_EDGES * periods) + 1e-9
    data = core.transient(stop, ["outp", "outn"] + (["rp", "rn"] if rings else []))

    # intervals from the second period on, bounded where the DAC switches
    skip = FS1_EDGES
    starts = edge(first + np.arange(skip, FS1_EDGES * periods + 1)) + 300e-12
    drive = np.repeat(pattern, FS1_EDGES)[skip:]
    if rings:
        return interval_states(core, data, starts), drive, data
    return interval_states(core, data, starts), drive


def unit_figures(states, drive, level_unit, difference):
    """Conversion unit, the level against it, and the stage-2 gain error."""
    unit, residual = measure.conversion_unit(states, drive)
    if unit <= 0:
        raise ValueError(f"conversion unit {unit:.4g} V: the DAC drive has the wrong sign")

    # stage-1 response to a DAC step, from the interval of the step on
    taps, centroid = measure.conversion_response(states, drive)
    response = {f"response_{index}": float(tap) for index, tap in enumerate(taps[:4])}
    response["response_centroid"] = centroid
    return {**response,
            "conversion_unit_v": unit,
            "unit_fit_residual_mv": residual * 1e3,
            "level_unit_v": level_unit,
            "level_error_pct": 100.0 * (level_unit / unit - 1),
            "gain_error_pct": measure.stage2_gain_error_pct(difference, level_unit, unit,
                                                            trim.TARGET)}


def calibration_figures(core, code, split, difference, states, sampled):
    """Gain against the conversion unit, spread, supply and temperature drift.

    A mismatch sample computes only what its rows read: the gain, the level
    against the unit and the kept code.
    """
    level_unit = (states["a"] - states["b"]) / 2
    progress("conversion record")
    figures = unit_figures(*conversion_record(core), level_unit, difference)
    figures["count_error_pct"] = 100.0 * (difference / trim.TARGET - 1)
    if sampled:
        return figures

    progress("mid code, untrimmed")
    untrimmed = calibration_run(core, 64, 64, UNTRIMMED_WINDOW_EDGES)[0]
    figures["untrimmed_error_pct"] = 100.0 * (untrimmed / trim.TARGET - 1)

    # same code across the supply range, no recalibration
    worst = 0.0
    nominal = core.vdd
    for supply in SUPPLY_RANGE:
        if abs(supply - nominal) < 1e-6:
            continue
        core.set_supply(supply)
        moved = calibration_run(core, code, code + split)[0]
        error = 100.0 * (moved / trim.TARGET - 1)
        progress(f"at {supply:g} V: C_A - C_B = {moved}, gain error {error:+.3f} %")
        worst = max(worst, error, key=abs)
    core.set_supply(nominal)
    figures["gain_error_supply_pct"] = worst

    # same code, 20 K either side, each in a session loaded at that temperature,
    # because a temperature changed inside one session gave a false -21% at -20 K
    for name, shift in (("drift_hot_pct", 20), ("drift_cold_pct", -20)):
        moved_core = core.at_temperature(core.temperature + shift)
        moved = calibration_run(moved_core, code, code + split)[0]
        figures[name] = 100.0 * (moved / difference - 1)
        progress(f"at {moved_core.temperature:g} C: C_A - C_B = {moved}")
        core.runs += moved_core.runs
    figures["drift_pct_per_k"] = (figures["drift_hot_pct"] - figures["drift_cold_pct"]) / 40

    # temperature span, either side, that the gain limit leaves after the residual
    margin = GAIN_LIMIT_PCT - abs(figures["gain_error_pct"])
    worst_slope = max(abs(figures["drift_hot_pct"]), abs(figures["drift_cold_pct"])) / 20
    figures["temperature_window_k"] = max(margin, 0.0) / max(worst_slope, 1e-6)

    return figures


# The DC and sine figures read the last 64 of 67 decimated outputs, after 4
# fs1 periods of warm-up. Until the recombination aligns the streams for
# stage 2's lag of one to two CLK periods, the 64-cycle DC mean moves with
# where the record is cut: 2 periods of warm-up and 65 recorded moved it from
# -0.73 (CI run of 1ce37e2) to +0.52% FS at tt with the same code 55 (doc/failures.rst), so the
# record stays where the figures of the earlier runs were taken.
CONVERSION_WARMUP = 4
CONVERSION_PERIODS = 67
RAMP = 1e-6
# long record outside CI: 261 fs1 cycles resolve the band in 4 bins or more
LONG_PERIODS = 261


# The record ends just past the 5 us limit; a core that has not settled by
# its end raises, so a late settling can never read as a pass.
def startup_run(core, stop=5.5e-6):
    """Supplies ramp from zero, then the core is released into conversion."""
    # the reference buffer ramps with the supply
    ramps = (("vdda", core.vdd), ("vddd", core.vddd), ("vbias", core.vdd),
             ("vrefp", 1.5), ("vrefn", 0.3), ("vcm", VCM))
    for name, level in ramps:
        core.session.command(f"alter @{name}[pwl] = [ 0 0 {RAMP} {level} 1 {level} ]")
    release = RAMP + 200e-9
    core.session.command(f"alter @vclk[pulse] = [ 0 {core.vddd} {release} 100p 100p "
                         f"{CLOCK_PERIOD / 2 - 100e-12} {CLOCK_PERIOD} ]")
    core.set_controls({"rst_n": [(release + 50e-9, 1)], "int_rst": [(0, 1), (release + 100e-9, 0)],
                       "mode_conv": [(release + 100e-9, 1)], "in_en": [(release + 100e-9, 1)]})
    core.set_trim(64, 64)
    core.set_input(0.0)
    data = core.transient(stop, ["outp", "outn", "vcm", "rp", "rn"], COARSE_STEP)

    common = (data["outp"] + data["outn"]) / 2 - data["vcm"]
    settled = measure.settle_time(data["time"], common, 0.0, 0.02)
    running = [measure.running_since(
        measure.rising_edges(data["time"], data[f"r{ring}"], core.vdd / 2),
        200e-9, stop) for ring in "pn"]
    return {"settle_us": max([settled] + running) * 1e6,
            "cm_settle_us": settled * 1e6,
            "rings_running_us": max(running) * 1e6}


def run_parameters(core, code, split, states, unit, taps, lag_s=0.0):
    """Model parameters from this run's own trials and conversion record.

    Each ring's centre and gain at the kept setting come from the search's
    trials at both levels, the unit and the stage-1 response from the
    record's regression. The comparator offset, noise and OTA gain are not
    measured by a whole-core bench and stay ideal.
    """
    level = (states["a"] - states["b"]) / 2 / unit
    rings = []
    for index, (ring, kept) in enumerate((("p", code), ("n", code + split))):
        trial = next(result for key, result in core.levels.items() if key[index] == kept)
        counts = trial[3]
        fast, slow = (("a", "b") if ring == "p" else ("b", "a"))
        high = counts[fast + ring] / (2 * model.COUNT_CYCLES * CLOCK_PERIOD)
        low = counts[slow + ring] / (2 * model.COUNT_CYCLES * CLOCK_PERIOD)
        rings.append(((high + low) / 2, (high - low) / (2 * level)))

    nominal = model.Parameters()
    ratio = (nominal.trim_fixed + np.array([code, code + split])) / nominal.trim_span
    return model.Parameters(
        centre_hz=tuple(centre for centre, _ in rings),
        gain_hz_per_unit=tuple(gain / r for (_, gain), r in zip(rings, ratio)),
        stage1_response=tuple(float(tap) for tap in taps[:4] / taps[:4].sum()),
        level_error=level - 1,
        stage2_lag_s=lag_s,
        alignment_response=dsp.STAGE1_RESPONSE,
        alignment_lag_s=dsp.STAGE2_LAG_S)


def model_record(params, code, split, level_fs, periods):
    """The model's streams for a DC conversion record as long as the transistors'."""
    warmup = CONVERSION_WARMUP * FS1_EDGES
    length = FS1_EDGES * periods + 22
    inputs = np.full(FS1_EDGES * (CONVERSION_WARMUP + periods + 3), level_fs * dsp.FULL_SCALE)
    streams = model.simulate(params, inputs, (code, code + split))
    stop = warmup + length
    return (streams.y1[warmup:stop], streams.y2p[warmup:stop], streams.y2n[warmup:stop],
            streams.states[warmup:stop + 1])


def long_record_figures(y1, y2p, y2n, states, level_fs, alignment=dsp.ALIGNMENT):
    """Cancellation of stage 1's error in one bin and over every bin to fs1/32."""
    nominal, best, ratio = dsp.cancellation(y1, y2p, y2n, level_fs, alignment=alignment)
    bins = dsp.cancellation_bins(y1, y2p, y2n, level_fs, alignment=alignment)
    return {"cancellation_nominal_db": nominal,
            "cancellation_best_db": best,
            "best_coefficient_ratio": ratio,
            "cancellation_bins_db": bins.nominal_db,
            "cancellation_bins_best_db": bins.best_db,
            "bins_best_ratio": bins.best_ratio,
            "in_phase_db": bins.in_phase_db,
            "quadrature_db": bins.quadrature_db,
            "in_phase": bins.in_phase,
            "quadrature": bins.quadrature,
            "bins": bins.bins,
            "alignment_error_periods": measure.alignment_error_periods(states, y2p, y2n)}


def report(figures, core, started):
    figures["transients"] = core.runs
    figures["cpu_s"] = time.process_time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["dc_pos", "dc_neg", "sine", "calibration", "linearity",
                                          "startup", "long_record", "stage2_lag"])
    args = parser.parse_args()
    header, netlist, run_dir = signoff_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    started = time.process_time()
    sampled = bool(os.environ.get("SIGNOFF_SEED"))

    circuit = "calibration" if args.bench in ("calibration", "linearity", "stage2_lag") else "core"
    progress(f"{args.bench}: loading the {circuit} circuit at {os.environ.get('SIGNOFF_CORNER')}")
    core = Core(run_dir, vdd, vddd, header, netlist, circuit)

    if args.bench == "startup":
        report(startup_run(core), core, started)
        return

    if args.bench == "stage2_lag":
        report(stage2_lag(core), core, started)
        return

    progress("trim search")
    code, split, difference, states = search(core)
    core.set_trim(code, code + split)
    progress(f"kept code {code} split {split}, C_A - C_B = {difference}")

    if args.bench == "linearity":
        figures = {"trim_code": code, "trim_split": split}
        figures.update(linearity_figures(linearity_sweep(core, code, split),
                                         (states["a"] - states["b"]) / 2))
        report(figures, core, started)
        return

    if args.bench == "calibration":
        figures = {"trim_code": code, "trim_split": split}
        figures.update(calibration_figures(core, code, split, difference, states, sampled))
        report(figures, core, started)
        return

    level_fs = {"dc_pos": 0.4, "dc_neg": -0.4, "sine": 0.4, "long_record": 0.4}[args.bench]
    frequency = 10e6 / 64 if args.bench == "sine" else 0.0
    periods = LONG_PERIODS if args.bench == "long_record" else CONVERSION_PERIODS
    progress(f"conversion at {level_fs:+.2f} FS for {periods} fs1 cycles")
    # At a 500 ps step limit the DAC edges scatter by 11 to 26 ps rms, more
    # than the 10 ps clock jitter allowed, so the long record takes 200 ps.
    step = MAX_STEP if args.bench == "long_record" else COARSE_STEP
    y1, y2p, y2n, idd, swing, record, drive, missed, rate = conversion_run(
        core, level_fs * FULL_SCALE_V, frequency, periods, edges=not sampled, max_step=step)
    if args.bench == "long_record":
        # keep the streams in the run folder for the figures made after the run
        np.savez(os.path.join(run_dir, "streams.npz"), y1=y1, y2p=y2p, y2n=y2n, states=record,
                 drive=drive, code=code, split=split, difference=difference,
                 level_a=states["a"], level_b=states["b"], level_fs=level_fs)
    decimated = dsp.decimate(dsp.recombine(y1, y2p, y2n))

    figures = {"trim_code": code, "trim_split": split,
               "count_error_pct": 100.0 * (difference / trim.TARGET - 1)}

    # stage-2 gain referred to this run's own conversion unit; the regression
    # takes the input as a constant, so only a DC record gives the unit
    level_unit = (states["a"] - states["b"]) / 2
    if frequency == 0:
        figures.update(unit_figures(record, drive, level_unit, difference))

    if args.bench == "long_record":
        figures.update(long_record_figures(y1, y2p, y2n, record, level_fs))

        # the model on this record's length and parameters, with the lag that
        # the record's own stage-2 term follows
        taps, _ = measure.conversion_response(record, drive)
        lag_s = (figures["alignment_error_periods"] + dsp.STAGE2_LAG_PERIODS) * CLOCK_PERIOD
        params = run_parameters(core, code, split, states, figures["conversion_unit_v"], taps,
                                lag_s)
        modelled = long_record_figures(*model_record(params, code, split, level_fs, periods),
                                       level_fs)
        figures.update({f"model_{name}": value for name, value in modelled.items()})
        figures["model_difference_db"] = (figures["model_cancellation_bins_db"]
                                          - figures["cancellation_bins_db"])
    elif args.bench == "sine":
        figures["amplitude_error_pct_fs"] = dsp.sine_amplitude_error_pct_fs(
            decimated[-64:], 1 / 64, level_fs)
    else:
        figures["error_pct_fs"] = dsp.dc_error_pct_fs(decimated, level_fs)
        figures["density"] = float(np.mean(y2p[-DENSITY_INTERVALS:])
                                   - np.mean(y2n[-DENSITY_INTERVALS:]))
        if not sampled:
            # pulse density in % of its full scale, one pulse per CLK cycle
            taps, _ = measure.conversion_response(record, drive)
            params = run_parameters(core, code, split, states, figures["conversion_unit_v"], taps)
            figures["density_rings"] = rate
            figures["density_model"] = model.dc_density(params, level_fs, code, split)
            figures["density_error_pct_fs"] = 100 * (figures["density_model"] - rate)
        figures["y1_mean"] = float(np.mean(y1[-512:]))
    if not sampled:
        if args.bench in ("dc_pos", "dc_neg"):
            figures["alignment_error_periods"] = measure.alignment_error_periods(record, y2p, y2n)
        figures["xor_missed_edges"] = missed
        figures["idd_ma"] = idd * 1e3
        figures["swing_peak_units"] = swing / figures.get("conversion_unit_v", level_unit)
    report(figures, core, started)


if __name__ == "__main__":
    main()
