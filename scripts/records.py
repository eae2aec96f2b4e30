#!/usr/bin/env python3
"""Recorded whole-converter runs on transistors with chosen inputs, ranges and power-down events."""

import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import convert
from convert import LSB, ConvertError

FAST_PERIOD = convert.FAST_PERIOD
SLOW_PERIOD = 1e-6
INPUT_EDGE = 10e-9
SAVED = ([f"v(dout{bit})" for bit in convert.BITS]
         + ["v(done)", "v(xadc.sample)", "v(xadc.strobe)", "v(xadc.topp)", "v(xadc.topn)",
            "v(xadc.ltopp)", "v(xadc.ltopn)"])

# THIN-OXIDE DEVICES ON THE TOP PLATES AND THE PREAMP OUTPUTS
# Terminals (drain, gate, source, body) of every lv MOS with a terminal on TOPP, TOPN or a
# preamp output. "vdd" and "0" are the supply rails.
PREAMP = "xadc.xcomp.xpreamp"
LATCH = "xadc.xcomp.xlatch"
THIN_OXIDE = {
    "preamp XMINP": ("xadc.xcomp.outn", "xadc.topp", f"{PREAMP}.tail", "0"),
    "preamp XMINN": ("xadc.xcomp.outp", "xadc.topn", f"{PREAMP}.tail", "0"),
    "preamp XMSHORTN": ("xadc.xcomp.outp", "xadc.sample", "xadc.xcomp.outn", "0"),
    "preamp XMSHORTP": ("xadc.xcomp.outp", f"{PREAMP}.sample_b", "xadc.xcomp.outn", "vdd"),
    "latch XMINP": (f"{LATCH}.xa", "xadc.xcomp.outp", f"{LATCH}.ltail", "0"),
    "latch XMINN": (f"{LATCH}.xb", "xadc.xcomp.outn", f"{LATCH}.ltail", "0"),
}
STRESS_NODES = sorted({node for terminals in THIN_OXIDE.values() for node in terminals} - {"0", "vdd"})
PD_SAVED = SAVED + [f"v({node})" for node in STRESS_NODES if f"v({node})" not in SAVED]
STRESS_MARGIN = 1.1               # thin-oxide devices stay within VDD + 10 %
TOP_FLOOR = -0.1                  # V, lowest top-plate level allowed at PD entry
TOP_CODE = 1023
DONE_STATE = 14


def code_centre(code, gain=1.0, offset=511.5):
    """Differential input, in V, at the middle of a code of a converter with the given fitted
    gain (code per LSB) and offset (code), as the convert bench fits them."""
    return (code - offset) / gain * LSB


def ideal_code(value):
    return min(max(int(np.floor(value / LSB + 512)), 0), TOP_CODE)


# SEQUENCE
@dataclass
class Run:
    """PD released, then the synchronizer, the wake and one conversion of each input (V,
    differential). With abort_state, PD is asserted a quarter cycle into that state of the
    last conversion, which finishes only if DONE came before (state 15). With abort_wake, PD is
    asserted a quarter cycle into that cycle of the wake, and the one input is held through it."""
    inputs: list
    slow: bool = False
    abort_state: int = None
    abort_wake: int = None

    @property
    def aborted(self):
        return self.abort_state is not None or self.abort_wake is not None


@dataclass
class PowerDown:
    """PD high for a number of clock cycles with the clock running. With slow set, RANGE and
    the clock period change halfway through, as a microcontroller would change them."""
    cycles: int
    slow: bool = None


@dataclass
class Sequence:
    clock: list = field(default_factory=list)
    pd: list = field(default_factory=list)
    range_points: list = field(default_factory=list)
    inputs: list = field(default_factory=list)        # (time, differential V)
    conversions: list = field(default_factory=list)   # (start, input, period, finishes)
    powered_down: list = field(default_factory=list)  # (from, to)
    pd_entries: list = field(default_factory=list)    # PD rising edges after a run
    stop: float = 0.0


def sequence(steps, vdd, segments=convert.EDGE_SEGMENTS[0]):
    """Source waveforms and conversion times of a list of Run and PowerDown steps. PD is high
    from time zero until the first run, and every rising clock edge falls on one grid."""
    if not steps or not isinstance(steps[0], Run):
        raise ConvertError("a sequence starts with a run")
    result = Sequence(clock=[(0.0, 0.0)], pd=[(0.0, vdd)])
    slow = steps[0].slow
    result.range_points = [(0.0, vdd if slow else 0.0)]
    edge, pd_since = convert.PD_RELEASE, 0.0

    for index, step in enumerate(steps):
        period = SLOW_PERIOD if slow else FAST_PERIOD
        last_step = index == len(steps) - 1

        if isinstance(step, PowerDown):
            half = step.cycles // 2
            result.clock = convert.clock_points(edge, half, period, vdd, points=result.clock, segments=segments)
            edge += half * period
            if step.slow is not None and step.slow != slow:
                slow = step.slow
                result.range_points += [(edge, 0.0 if slow else vdd), (edge + 1e-9, vdd if slow else 0.0)]
                period = SLOW_PERIOD if slow else FAST_PERIOD
                edge += period / 2
            rest = step.cycles - half
            result.clock = convert.clock_points(edge, rest, period, vdd, points=result.clock, segments=segments)
            edge += rest * period
            continue

        if step.slow != slow:
            raise ConvertError("RANGE may change only while PD is high")
        if step.abort_wake is not None and (len(step.inputs) != 1 or step.abort_state is not None):
            raise ConvertError("a run aborted in the wake holds one input and converts nothing")
        result.pd += [(edge, vdd), (edge + 1e-9, 0.0)]
        result.powered_down.append((pd_since, edge))
        first = edge + (convert.SYNC_CYCLES + convert.WAKE_CYCLES) * period
        if step.abort_wake is not None:
            result.inputs.append((edge - 1.75 * period if result.inputs else 0.0, step.inputs[0]))
        else:
            for number, value in enumerate(step.inputs):
                start = first + number * convert.CONVERSION_CYCLES * period
                # Each input moves in the state before tracking, once the previous code is final.
                change = start - 1.75 * period if result.inputs else 0.0
                result.inputs.append((change, value))
                finishes = (step.abort_state is None or step.abort_state >= DONE_STATE + 1
                            or number < len(step.inputs) - 1)
                result.conversions.append((start, value, period, finishes))
        if step.abort_wake is not None:
            cycles = convert.SYNC_CYCLES + step.abort_wake + 1
        elif step.abort_state is None:
            cycles = convert.SYNC_CYCLES + convert.WAKE_CYCLES + convert.CONVERSION_CYCLES * len(step.inputs) + 1
        else:
            cycles = (convert.SYNC_CYCLES + convert.WAKE_CYCLES
                      + convert.CONVERSION_CYCLES * (len(step.inputs) - 1) + step.abort_state + 1)
        pd_at = edge + (cycles - 0.75) * period if step.aborted else edge + cycles * period
        result.clock = convert.clock_points(edge, cycles, period, vdd, points=result.clock, segments=segments)
        edge += cycles * period
        if last_step:
            if step.aborted:
                raise ConvertError("a sequence ends with a finished run")
            result.stop = edge + 10e-9
            break
        result.pd += [(pd_at, 0.0), (pd_at + 1e-9, vdd)]
        result.pd_entries.append(pd_at)
        pd_since = pd_at
    else:
        raise ConvertError("a sequence ends with a run")
    return result


def input_sources(points):
    """VINP and VINN as PWL sources stepping between differential levels about the common mode."""
    plus, minus = [], []
    for number, (at, value) in enumerate(points):
        if number:
            previous = points[number - 1][1]
            plus.append((at, convert.COMMON_MODE + previous / 2))
            minus.append((at, convert.COMMON_MODE - previous / 2))
            at += INPUT_EDGE
        plus.append((at, convert.COMMON_MODE + value / 2))
        minus.append((at, convert.COMMON_MODE - value / 2))
    return convert.pwl(plus), convert.pwl(minus)


def deck(header, netlist, top, vdd, steps, table, title, segments=convert.EDGE_SEGMENTS[0],
         max_step=convert.MAX_STEP, saved=SAVED):
    plan = sequence(steps, vdd, segments)
    return convert.deck_text(header, netlist, top, vdd, table, title, plan.clock, plan.pd,
                             plan.range_points, 0.0, 0.0, plan.stop, saved, max_step=max_step,
                             sources=input_sources(plan.inputs)), plan


# READING
def results(table, plan, vdd, delay=5e-9):
    """Each finished conversion's input and code, the codes read while PD is high, and the
    extremes of the LSB top nodes during the conversions."""
    found = convert.codes(table, vdd, delay)
    finishing = [(start, value, period) for start, value, period, finishes in plan.conversions if finishes]
    if len(found) != len(finishing):
        raise ConvertError(f"{len(found)} DONE pulses, not {len(finishing)}")
    rows = []
    for (instant, code), (start, value, period) in zip(found, finishing):
        if not start < instant < start + 5 * period:
            raise ConvertError(f"the code at {instant:.4g} s belongs to no conversion starting at {start:.4g} s")
        rows.append((start, value, code))

    time = table["time"]
    asleep = []
    for low, high in plan.powered_down:
        at = (low + high) / 2
        asleep.append(sum(int(convert.value_at(time, table[f"v(dout{bit})"], at) > vdd / 2) << bit
                          for bit in convert.BITS))

    converting = np.zeros_like(time, dtype=bool)
    for start, _, period, finishes in plan.conversions:
        if finishes:
            converting |= (time > start + 4 * period) & (time < start + 14 * period)
    ltop = np.concatenate([table["v(xadc.ltopp)"][converting], table["v(xadc.ltopn)"][converting]])
    if ltop.size == 0:
        raise ConvertError("no conversion lies inside the run")
    return rows, asleep, (float(ltop.min()), float(ltop.max()))


def stress(table, vdd, span):
    """(largest voltage across any two terminals of a thin-oxide device, device, time) inside
    span, a boolean mask of the table's rows."""
    time = table["time"][span]
    if time.size == 0:
        raise ConvertError("no time point inside the window")

    def level(node):
        if node == "0":
            return np.zeros_like(time)
        if node == "vdd":
            return np.full_like(time, vdd)
        return table[f"v({node})"][span]

    worst = (0.0, None, None)
    for device, terminals in THIN_OXIDE.items():
        levels = [level(node) for node in terminals]
        for first in range(len(levels)):
            for second in range(first + 1, len(levels)):
                across = np.abs(levels[first] - levels[second])
                index = int(np.argmax(across))
                if across[index] > worst[0]:
                    worst = (float(across[index]), device, float(time[index]))
    return worst


def lowest_top(table, span):
    """(lowest TOPP or TOPN level, its time) inside span."""
    time = table["time"][span]
    if time.size == 0:
        raise ConvertError("no time point inside the window")
    both = np.minimum(table["v(xadc.topp)"][span], table["v(xadc.topn)"][span])
    index = int(np.argmin(both))
    return float(both[index]), float(time[index])


def pd_entries(table, plan, vdd):
    """For each PD entry: its time, the lowest top plate and the largest thin-oxide stress from
    PD's rising edge to the end of the wake that follows its release."""
    time = table["time"]
    starts = sorted(start for start, *_ in plan.conversions)
    figures = []
    for entry in plan.pd_entries:
        later = [start for start in starts if start > entry]
        if not later:
            raise ConvertError(f"no conversion follows the PD entry at {entry:.4g} s")
        span = (time >= entry) & (time <= later[0])
        figures.append((entry, lowest_top(table, span), stress(table, vdd, span)))
    if not figures:
        raise ConvertError("the sequence has no PD entry")
    return figures


def entries_inside(entries, vdd):
    """True when every PD entry keeps the top plates above TOP_FLOOR and every thin-oxide device
    within STRESS_MARGIN times VDD."""
    if not entries:
        raise ConvertError("the sequence has no PD entry")
    return all(low > TOP_FLOOR and across <= STRESS_MARGIN * vdd for _, (low, _), (across, _, _) in entries)


def clip_points(rows):
    """Inputs, in V, at which a straight line through the unclipped codes reaches the top code
    and leaves code zero. A least-squares line through floored codes runs half a code below the
    transfer curve, so the transitions sit at 1022.5 and 0.5 on it."""
    inside = [(value, code) for _, value, code in rows if 0 < code < TOP_CODE]
    if len(inside) < 2:
        raise ConvertError("fewer than two unclipped codes to draw the line through")
    values, codes_seen = np.array(inside).T
    gain, offset = np.polyfit(values, codes_seen, 1)
    if gain <= 0:
        raise ConvertError("the codes fall as the input rises")
    return (TOP_CODE - 0.5 - offset) / gain, (0.5 - offset) / gain


# SCENARIOS
FAST_ABORT = [Run([1.0, -1.0, 0.3, -0.45, 0.2], abort_state=8), PowerDown(8), Run([0.2, -0.2])]
SCENARIOS = {
    # Slow conversions on codes whose LSB bits all push one side (the design review, finding 1).
    # The inputs take the gain and offset that the convert bench fitted at ff_hot, so that the
    # codes land on 30/31 and 992/993 there.
    "ltop": ([Run([code_centre(code, 1.04376, 511.5) for code in (30, 31, 992, 993)], slow=True)],
             SLOW_PERIOD / 12.5),
    # Inputs 0.3 LSB either side of zero (the design review, finding 6)
    "zero": ([Run([0.3 * LSB, -0.3 * LSB])], convert.MAX_STEP),
    # The top and bottom ends of the ramp (the design review, finding 5)
    "ramp_top": ([Run(list(np.linspace(0.86, 1.0, 8)))], convert.MAX_STEP),
    "ramp_bottom": ([Run(list(np.linspace(-0.86, -1.0, 8)))], convert.MAX_STEP),
    # Inputs at the pins' limits, then PD in the middle of a conversion
    "limits_and_abort": (FAST_ABORT, convert.MAX_STEP),
    # PD asserted with VINP at 0.05 V in state 8, in state 15 and in the wake (the design review,
    # finding 20), then a conversion after the wake
    "pd_state8": ([Run([-1.0, -1.0], abort_state=8), PowerDown(8), Run([-1.0])], convert.MAX_STEP),
    "pd_state15": ([Run([-1.0, -1.0], abort_state=15), PowerDown(8), Run([-1.0])], convert.MAX_STEP),
    "pd_wake": ([Run([-1.0], abort_wake=8), PowerDown(8), Run([-1.0])], convert.MAX_STEP),
    # The whole converter's shortest run, for the crossings of the specification's ranges
    "two_codes": ([Run([0.5, -0.25])], convert.MAX_STEP),
    # RANGE changed while PD is high
    "range_change": ([Run([0.25]), PowerDown(8, slow=True), Run([-0.25], slow=True)], convert.MAX_STEP),
}


def bit9_inputs(table, plan, vdd):
    """Comparator input difference, in mV, at the first strobe of each finished conversion."""
    values = []
    strobes = convert.strobes(table, vdd)
    for start, _, period, finishes in plan.conversions:
        if finishes:
            inside = [value for at, value in strobes if start < at < start + 6 * period]
            if not inside:
                raise ConvertError(f"no strobe in the conversion starting at {start:.4g} s")
            values.append(inside[0] * 1e3)
    return values


# CLOCK INSERTION
INSERTION_CELL = "sg13g2_dlygate4sd3_1"


def late_clock_netlist(text):
    """The netlist with every flip-flop's clock pin behind one delay cell a clock net, to stand for
    clock-tree insertion (the design review, finding 3). Returns the text and the clock nets."""
    lines, nets = [], []
    inside = False
    for line in text.splitlines():
        if re.match(r"(?i)\.subckt\s+crimsar_sar\s", line):
            inside = True
        elif inside and re.match(r"(?i)\.ends", line):
            for net in nets:
                lines.append(f"XINSERT_{net} {net}_late {net} VDD VSS {INSERTION_CELL}")
            inside = False
        elif inside:
            fields = line.split()
            if fields and fields[-1].startswith("sg13g2_dfrbp"):
                net = fields[2]
                if net not in nets:
                    nets.append(net)
                fields[2] = f"{net}_late"
                line = " ".join(fields)
        lines.append(line)
    if not nets:
        raise ConvertError("no flip-flop found in crimsar_sar")
    if not re.search(rf"(?im)^\.subckt\s+{INSERTION_CELL}\s", text):
        raise ConvertError(f"the netlist lacks {INSERTION_CELL}")
    return "\n".join(lines) + "\n", nets


def insertion(header, netlist, top, vdd, folder):
    """Eight fast-range conversions of the test sine with late flip-flop clocks."""
    text, nets = late_clock_netlist(Path(netlist).read_text())
    late = folder / "cells_late_clock.spice"
    late.write_text(text)
    clocks = [f"v(xadc.xsar.{net})" for net in nets] + [f"v(xadc.xsar.{net}_late)" for net in nets]
    saved = convert.SAVED + clocks
    table_path = folder / "convert.txt"
    texts = [convert.deck(header, late, top, vdd, 8, table_path, idle=False, segments=segments, saved=saved)
             for segments in convert.EDGE_SEGMENTS]
    convert.simulate(folder, texts)
    table = convert.read_table(table_path, saved)
    found = convert.codes(table, vdd)
    if len(found) != 8:
        raise ConvertError(f"{len(found)} conversions finished, not 8")
    instants = np.array([at for at, _ in found])
    error, gain, offset, delay = convert.fitted_error(
        [code for _, code in found], instants, lambda times: convert.differential_input(times, [0.0] * 8))
    time = table["time"]
    inserted = []
    for net in nets:
        early = convert.crossings(time, table[f"v(xadc.xsar.{net})"], vdd / 2, rising=True)
        later = convert.crossings(time, table[f"v(xadc.xsar.{net}_late)"], vdd / 2, rising=True)
        count = min(len(early), len(later))
        if count == 0:
            raise ConvertError(f"clock net {net} never rises")
        inserted.append(float(np.median(later[:count] - early[:count])))
    return found, error, gain, offset, delay, min(inserted)


# MAIN
def print_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulator_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scenario", choices=sorted(SCENARIOS) + ["insertion"])
    arguments = parser.parse_args(argv)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        top = Path("spice/crimsar.spice").resolve()
        if arguments.scenario == "insertion":
            found, error, gain, offset, delay, inserted = insertion(header, netlist, top, vdd, folder)
            for at, code in found:
                print(f"{at * 1e6:9.4f} us  code {code:4d}")
            print(f"clock_insertion_ns = {inserted * 1e9:.3f}")
            print(f"error_lsb = {error:.4f}")
            print(f"gain_code_per_lsb = {gain:.5f}")
            print(f"offset_code = {offset:.3f}")
            print(f"aperture_ns = {delay * 1e9:.3f}")
            print_cpu()
            return 0

        steps, max_step = SCENARIOS[arguments.scenario]
        saved = PD_SAVED if arguments.scenario.startswith("pd_") else SAVED
        table_path = folder / "records.txt"
        title = f"crimsar whole converter, recorded run {arguments.scenario}"
        texts, plan = [], None
        for segments in convert.EDGE_SEGMENTS:
            text, plan = deck(header, netlist, top, vdd, steps, table_path, title, segments, max_step, saved)
            texts.append(text)
        convert.simulate(folder, texts)
        table = convert.read_table(table_path, saved)
        rows, asleep, (ltop_low, ltop_high) = results(table, plan, vdd)
        strobes = bit9_inputs(table, plan, vdd)
        entries = pd_entries(table, plan, vdd) if saved is PD_SAVED else []
        everywhere = np.ones_like(table["time"], dtype=bool)
        whole = (lowest_top(table, everywhere), stress(table, vdd, everywhere)) if entries else None
    except (ConvertError, KeyError, OSError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1

    for (start, value, code), strobe in zip(rows, strobes):
        print(f"{start * 1e6:9.3f} us  input {value * 1e3:9.3f} mV  code {code:4d}  ideal {ideal_code(value):4d}"
              f"  first strobe {strobe:9.4f} mV")
    print(f"conversions_finished = {len(rows)}")
    print(f"code_in_power_down_max = {max(asleep)}")
    print(f"ltop_min_v = {ltop_low:.4f}")
    print(f"ltop_max_v = {ltop_high:.4f}")
    for entry, (low, low_at), (across, device, across_at) in entries:
        print(f"PD at {entry * 1e6:9.4f} us  lowest top plate {low:8.4f} V at {low_at * 1e6:9.4f} us"
              f"  largest thin-oxide stress {across:6.4f} V ({device}) at {across_at * 1e6:9.4f} us")
    if entries:
        (low, low_at), (across, device, across_at) = whole
        print(f"top_min_pd_v = {min(low for _, (low, _), _ in entries):.4f}")
        print(f"stress_max_pd_v = {max(across for _, _, (across, _, _) in entries):.4f}")
        print(f"top_min_v = {low:.4f}")
        print(f"stress_max_v = {across:.4f}")
        print(f"stress_limit_v = {STRESS_MARGIN * vdd:.4f}")
        print(f"top_floor_v = {TOP_FLOOR:.4f}")
        print(f"pd_entries_inside = {'yes' if entries_inside(entries, vdd) else 'no'}")
    print_cpu()
    if arguments.scenario.startswith("ramp"):
        try:
            high, low = clip_points(rows)
        except ConvertError as error:
            print(f"records failed: {error}", file=sys.stderr)
            return 1
        print(f"clip_top_v = {high:.4f}" if arguments.scenario == "ramp_top" else f"clip_bottom_v = {low:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
