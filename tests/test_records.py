import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import convert  # noqa: E402
import records  # noqa: E402
from convert import LSB, ConvertError  # noqa: E402
from records import PowerDown, Run  # noqa: E402

VDD = 1.2


# SEQUENCE
def rising_edges(plan):
    times = np.array([at for at, _ in plan.clock])
    levels = np.array([level for _, level in plan.clock])
    return times[:-1][(levels[:-1] == 0) & (levels[1:] > 0)]


def test_conversions_follow_the_wake_on_the_clock_grid():
    plan = records.sequence([Run([0.1, -0.1])], VDD)
    first = convert.PD_RELEASE + (convert.SYNC_CYCLES + convert.WAKE_CYCLES) * records.FAST_PERIOD
    assert [start for start, *_ in plan.conversions] == pytest.approx([first, first + 16 * records.FAST_PERIOD])
    edges = rising_edges(plan)
    assert edges[0] == pytest.approx(convert.PD_RELEASE)
    assert np.diff(edges) == pytest.approx(records.FAST_PERIOD)


def test_abort_lands_a_quarter_cycle_into_its_state():
    plan = records.sequence([Run([0.1, 0.2], abort_state=8), PowerDown(8), Run([0.3])], VDD)
    start = plan.conversions[1][0]
    pd_rises = [at for (at, level), (_, before) in zip(plan.pd[1:], plan.pd[:-1]) if level > before]
    assert pd_rises[0] == pytest.approx(start + 8.25 * records.FAST_PERIOD, abs=2e-9)
    assert [finishes for *_, finishes in plan.conversions] == [True, False, True]


def test_range_changes_only_inside_power_down():
    plan = records.sequence([Run([0.1]), PowerDown(8, slow=True), Run([0.2], slow=True)], VDD)
    change = plan.range_points[-1][0]
    low, high = plan.powered_down[1]
    assert low < change < high
    assert plan.conversions[1][2] == records.SLOW_PERIOD
    with pytest.raises(ConvertError):
        records.sequence([Run([0.1]), Run([0.2], slow=True)], VDD)


def test_sequence_must_end_with_a_finished_run():
    with pytest.raises(ConvertError):
        records.sequence([Run([0.1], abort_state=5)], VDD)
    with pytest.raises(ConvertError):
        records.sequence([Run([0.1]), PowerDown(4)], VDD)


def test_input_steps_keep_the_common_mode():
    plus, minus = records.input_sources([(0.0, 0.5), (1e-6, -0.5)])
    assert plus.startswith("pwl(0 0.8") and "1.01e-06 0.3" in plus
    assert minus.startswith("pwl(0 0.3") and "1.01e-06 0.8" in minus


# CLIP POINTS
def clipped_rows(gain, offset, inputs):
    return [(0.0, value, min(max(int(np.floor(gain * value / LSB + offset)), 0), 1023)) for value in inputs]


def test_clip_points_of_a_steep_converter():
    top, bottom = records.clip_points(clipped_rows(1.08, 512, np.linspace(0.80, 0.98, 10))
                                      + clipped_rows(1.08, 512, np.linspace(-0.80, -0.98, 10)))
    assert top == pytest.approx(511 * LSB / 1.08, abs=0.5 * LSB)
    assert bottom == pytest.approx(-511 * LSB / 1.08, abs=0.5 * LSB)


def test_clip_points_need_two_unclipped_codes():
    with pytest.raises(ConvertError):
        records.clip_points(clipped_rows(1.0, 512, [0.5, 1.2, 1.3]))


def test_falling_codes_fail():
    with pytest.raises(ConvertError):
        records.clip_points([(0.0, 0.1, 600), (0.0, 0.2, 500)])


# CLOCK INSERTION
NETLIST = """.subckt crimsar_sar CLK D Q VDD VSS
X1 q1 gated_clock d1 run VDD VSS sg13g2_dfrbpq_1
X2 q2 gated_clock d2 run VDD VSS sg13g2_dfrbpq_1
X3 q3 clock_b d3 run VDD VSS sg13g2_dfrbpq_1
X4 y gated_clock VDD VSS sg13g2_inv_1
.ends crimsar_sar
.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
.ends
"""


def test_every_flip_flop_clock_moves_behind_a_delay_cell():
    text, nets = records.late_clock_netlist(NETLIST)
    assert nets == ["gated_clock", "clock_b"]
    assert "X1 q1 gated_clock_late d1" in text and "X3 q3 clock_b_late d3" in text
    assert "X4 y gated_clock VDD" in text
    assert "gated_clock_late gated_clock VDD VSS sg13g2_dlygate4sd3_1" in text


def test_netlist_without_flip_flops_fails():
    with pytest.raises(ConvertError):
        records.late_clock_netlist(".subckt crimsar_sar A Y VDD VSS\nX1 Y A VDD VSS sg13g2_inv_1\n.ends\n")


def test_netlist_without_the_delay_cell_fails():
    with pytest.raises(ConvertError):
        records.late_clock_netlist(NETLIST.split(".subckt sg13g2_dlygate")[0])


# CODES OF A RUN
def test_missing_done_pulse_fails():
    plan = records.sequence([Run([0.1, 0.2])], VDD)
    time = np.arange(0, plan.stop, 1e-9)
    table = {"time": time, "v(done)": np.zeros_like(time), "v(xadc.sample)": np.zeros_like(time),
             "v(xadc.ltopp)": np.full_like(time, 0.5), "v(xadc.ltopn)": np.full_like(time, 0.5)}
    table.update({f"v(dout{bit})": np.zeros_like(time) for bit in convert.BITS})
    with pytest.raises(ConvertError):
        records.results(table, plan, VDD)


def test_ideal_codes_saturate():
    assert records.ideal_code(1.0) == 1023 and records.ideal_code(-1.0) == 0
    assert records.ideal_code(0.3 * LSB) == 512 and records.ideal_code(-0.3 * LSB) == 511
    assert records.code_centre(30) == pytest.approx(-481.5 * LSB)
    assert records.code_centre(30, gain=1.05) == pytest.approx(-481.5 / 1.05 * LSB)


# POWER-DOWN ENTRY
def test_abort_in_the_wake_lands_a_quarter_cycle_into_its_cycle():
    plan = records.sequence([Run([-1.0], abort_wake=8), PowerDown(8), Run([-1.0])], VDD)
    expected = convert.PD_RELEASE + (convert.SYNC_CYCLES + 8.25) * records.FAST_PERIOD
    assert plan.pd_entries == [pytest.approx(expected, abs=2e-9)]
    assert len(plan.conversions) == 1
    with pytest.raises(ConvertError):
        records.sequence([Run([0.1, 0.2], abort_wake=3), PowerDown(8), Run([0.3])], VDD)


def test_abort_after_done_keeps_the_code():
    plan = records.sequence([Run([0.1, 0.2], abort_state=15), PowerDown(8), Run([0.3])], VDD)
    assert [finishes for *_, finishes in plan.conversions] == [True, True, True]
    plan = records.sequence([Run([0.1, 0.2], abort_state=14), PowerDown(8), Run([0.3])], VDD)
    assert [finishes for *_, finishes in plan.conversions] == [True, False, True]


def stress_table(time, **levels):
    table = {"time": time}
    for node in records.STRESS_NODES + ["xadc.topp", "xadc.topn"]:
        table[f"v({node})"] = np.full_like(time, 0.5)
    for name, value in levels.items():
        table[f"v({name.replace('__', '.')})"] = value
    return table


def test_stress_finds_the_largest_pair_of_terminals():
    time = np.linspace(0, 1e-6, 101)
    bump = np.where(np.abs(time - 0.4e-6) < 1e-9, -0.6, 0.5)
    table = stress_table(time, xadc__topp=bump, xadc__xcomp__outn=np.full_like(time, 1.2))
    across, device, at = records.stress(table, VDD, np.ones_like(time, dtype=bool))
    assert across == pytest.approx(1.8)
    assert device == "preamp XMINP"
    assert at == pytest.approx(0.4e-6)


def test_stress_picks_the_worse_of_two_devices_in_either_order():
    time = np.linspace(0, 1e-6, 101)
    for first, second in ((0.9, 1.1), (1.1, 0.9)):
        table = stress_table(time, xadc__xcomp__xlatch__xa=np.full_like(time, first),
                             xadc__xcomp__xlatch__xb=np.full_like(time, second),
                             xadc__xcomp__outp=np.zeros_like(time), xadc__xcomp__outn=np.zeros_like(time),
                             xadc__xcomp__xpreamp__tail=np.zeros_like(time), xadc__topp=np.zeros_like(time),
                             xadc__topn=np.zeros_like(time), xadc__xcomp__xlatch__ltail=np.zeros_like(time),
                             xadc__sample=np.zeros_like(time), xadc__xcomp__xpreamp__sample_b=np.zeros_like(time))
        across, device, _ = records.stress(table, VDD, np.ones_like(time, dtype=bool))
        assert across == pytest.approx(VDD)
        table["v(xadc.xcomp.xlatch.xa)"] = np.full_like(time, first + 0.3)
        table["v(xadc.xcomp.xlatch.xb)"] = np.full_like(time, second + 0.3)
        across, device, _ = records.stress(table, VDD, np.ones_like(time, dtype=bool))
        assert across == pytest.approx(1.4)
        assert device == ("latch XMINN" if second > first else "latch XMINP")


def test_lowest_top_takes_either_side_and_only_the_window():
    time = np.linspace(0, 1e-6, 101)
    topp = np.where(np.abs(time - 0.2e-6) < 1e-9, -0.3, 0.5)
    topn = np.where(np.abs(time - 0.7e-6) < 1e-9, -0.2, 0.5)
    table = {"time": time, "v(xadc.topp)": topp, "v(xadc.topn)": topn}
    assert records.lowest_top(table, time >= 0) == (pytest.approx(-0.3), pytest.approx(0.2e-6))
    assert records.lowest_top(table, time > 0.5e-6) == (pytest.approx(-0.2), pytest.approx(0.7e-6))
    with pytest.raises(ConvertError):
        records.lowest_top(table, time > 2e-6)


def test_pd_entries_cover_the_power_down_and_the_wake_after_it():
    plan = records.sequence([Run([-1.0, -1.0], abort_state=8), PowerDown(8), Run([-1.0])], VDD)
    time = np.arange(0, plan.stop, 1e-9)
    entry, restart = plan.pd_entries[0], plan.conversions[-1][0]
    table = stress_table(time)
    table["v(xadc.topp)"] = np.where(np.abs(time - (restart - 5e-9)) < 0.5e-9, -0.25, 0.5)
    table["v(xadc.topn)"] = np.where(np.abs(time - (entry - 5e-9)) < 0.5e-9, -0.5, 0.5)
    [(at, (low, low_at), _)] = records.pd_entries(table, plan, VDD)
    assert at == pytest.approx(entry)
    assert low == pytest.approx(-0.25) and low_at == pytest.approx(restart - 5e-9, abs=1e-9)


def test_pd_entries_need_an_entry():
    plan = records.sequence([Run([0.1])], VDD)
    time = np.arange(0, plan.stop, 1e-9)
    with pytest.raises(ConvertError):
        records.pd_entries(stress_table(time), plan, VDD)


def test_entries_inside_judges_both_limits():
    fine = (1e-6, (-0.05, 1.1e-6), (1.30, "preamp XMINP", 1.2e-6))
    low = (2e-6, (-0.15, 2.1e-6), (1.30, "preamp XMINP", 2.2e-6))
    stressed = (3e-6, (-0.05, 3.1e-6), (1.34, "preamp XMINP", 3.2e-6))
    assert records.entries_inside([fine], VDD)
    for bad in (low, stressed):
        assert not records.entries_inside([fine, bad], VDD)
        assert not records.entries_inside([bad, fine], VDD)
    with pytest.raises(ConvertError):
        records.entries_inside([], VDD)
