from pathlib import Path

import numpy as np
import pytest

import grid_pi
from grid_pi import PERIOD, SUMMING, SUPPLIES, GridError, analyse, harmonic_db, plan, read_table, rise_time, unwrap

CASES = Path(__file__).parent / "cases"
VDD = 1.8
RAMP = 20e-12
SAMPLE = 2e-12
SCHEDULE = plan()


def active(changes, time):
    """Value of a scheduled control at each time."""
    times = np.array([t for t, _ in changes])
    values = np.array([v for _, v in changes])
    return values[np.searchsorted(times, time, side="right") - 1]


def clock(time, rises, falls):
    """Full-swing clock with RAMP edges at the given rising and falling times."""
    points, levels = [0.0], [0.0]
    for rise in rises:
        fall = min(falls[falls > rise], default=rise + PERIOD / 2)
        points += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        levels += [0.0, VDD, VDD, 0.0]
    points.append(time[-1] + PERIOD)
    levels.append(0.0)
    return np.interp(time, points, levels)


def settling(time, changes, final, tau):
    """Exponential approach to final(value) after every change, from where it was."""
    result = np.empty_like(time)
    level = final(changes[0][1])
    starts = [t for t, _ in changes] + [np.inf]
    for (start, value), stop in zip(changes, starts[1:]):
        inside = (time >= start) & (time < stop)
        target = final(value)
        result[inside] = target + (level - target) * np.exp(-(time[inside] - start) / tau)
        end = min(stop, time[-1])
        level = target + (level - target) * np.exp(-(end - start) / tau)
    return result


def synthetic(monitor=None, data=None, spacing=lambda code: 250e-12, high=lambda code: PERIOD / 2,
              third=None, dac_tau=2e-9, ctle_tau=1e-9, drop_last=0.0):
    """A table as the transient would write it, from delays given for every code."""
    monitor = monitor or (lambda code: 0.6e-9 + code * PERIOD / 64)
    data = data or (lambda code: 0.8e-9 + code * PERIOD / 64)
    stop = SCHEDULE.stop - drop_last
    time = np.arange(0.0, stop, SAMPLE)
    periods = np.arange(-1, int(stop / PERIOD) + 1) * PERIOD + grid_pi.BENCH_EDGE

    def rises(delay, name):
        """Rising edges, each at the delay of the code in force when it comes, unwrapped
        so that a step across the period moves the edge and neither drops nor adds one."""
        edges, codes = [], []
        unwrapped = int(SCHEDULE.controls[name][0][1])
        for base in periods:
            guess = base + delay(unwrapped % 64) + PERIOD * (unwrapped // 64)
            code = int(active(SCHEDULE.controls[name], [guess])[0])
            unwrapped += (code - unwrapped + 31) % 64 - 31
            edges.append(base + delay(code) + PERIOD * (unwrapped // 64))
            codes.append(code)
        return edges, codes

    def wave(delay, name, high=lambda code: PERIOD / 2):
        # a falling edge takes the code in force when it comes, as a rising one does
        up, _ = rises(delay, name)
        down, _ = rises(lambda code: delay(code) + high(code), name)
        return clock(time, up, np.array(down))

    table = {"time": time}
    table["v(clk_d)"] = wave(data, "cdr", high)
    table["v(clk_db)"] = wave(lambda code: data(code) + PERIOD / 2, "cdr")
    table["v(clk_e)"] = wave(lambda code: data(code) + spacing(code), "cdr")
    table["v(clk_eb)"] = wave(lambda code: data(code) + spacing(code) + PERIOD / 2, "cdr")
    table["v(clk_m)"] = wave(monitor, "mon")

    omega = 2 * np.pi / PERIOD
    for index, (plus, minus) in enumerate(SUMMING):
        wave = 0.1 * np.sin(omega * time)
        if third is not None and third[0] == index:
            wave += 0.1 * third[1] * np.sin(3 * omega * time)
        table[f"v({plus})"] = 1.4 + wave
        table[f"v({minus})"] = 1.4 - wave
    table["v(vbn)"] = 0.9 + 50e-6 * np.sin(omega * time)
    table["v(vbnc)"] = 0.9 + 200e-6 * np.sin(omega * time)
    table["tail"] = 800e-6 * (1 + 0.01 * np.sin(omega * time))

    threshold = settling(time, SCHEDULE.controls["thr"], lambda code: code * 4.5e-3, dac_tau)
    table["v(thrp)"] = 1.3 + threshold / 2
    table["v(thrn)"] = 1.3 - threshold / 2
    long = settling(time, SCHEDULE.controls["long"], lambda value: 2e-3 * value, ctle_tau)
    cal = settling(time, SCHEDULE.controls["cal"], lambda value: 3e-3 * value, ctle_tau)
    table["v(ctlep)"] = 1.3 + (long + cal) / 2
    table["v(ctlen)"] = 1.3 - (long + cal) / 2
    for number, name in enumerate(SUPPLIES):
        table[f"i(v{name})"] = np.full(time.size, -(number + 1) * 1e-3)
    return table


@pytest.fixture(scope="module")
def uniform():
    return analyse(synthetic(), SCHEDULE)


def test_schedule_walks_every_code_once():
    codes = [window.value for window in SCHEDULE.windows if window.kind == "code"]
    assert codes == list(range(1, 64)) + [0]
    kinds = {window.kind for window in SCHEDULE.windows}
    assert {"start", "ripple", "roam", "dac", "ctle_long", "ctle_cal"} <= kinds
    assert all(window.stop <= SCHEDULE.stop + 1e-15 for window in SCHEDULE.windows)
    steps = [b - a for (_, a), (_, b) in zip(SCHEDULE.controls["cdr"], SCHEDULE.controls["cdr"][1:])]
    assert set(np.mod(steps[:64], 64)) == {1}


def test_code_bits_follow_the_schedule():
    sources = dict(grid_pi.control_sources(SCHEDULE))
    assert len(sources) == 2 * 18 + 6 + 2
    # wi[0] of the CDR word is high from code 0 to 15 and 49 to 63
    pairs = sources["cw0"]
    assert pairs[0] == (0.0, 1)
    falls = [time for (time, level), (_, before) in zip(pairs[1:], pairs) if level == 0 and before == 1]
    assert falls and all(np.isfinite(falls))
    assert grid_pi.threshold_levels(-32) == {"h0": 0, "h1": 0, "h2": 0, "h3": 0, "h4": 0, "h5": 1}
    with pytest.raises(GridError):
        grid_pi.threshold_levels(32)


def test_uniform_sweep_figures(uniform):
    figures, _ = uniform
    assert figures["pi_step_min_ps"] == pytest.approx(15.625, abs=0.05)
    assert figures["pi_step_max_ps"] == pytest.approx(15.625, abs=0.05)
    assert figures["cdr_step_max_ps"] == pytest.approx(15.625, abs=0.05)
    assert figures["edge_spacing_min_ps"] == pytest.approx(250.0, abs=0.05)
    assert figures["edge_spacing_max_ps"] == pytest.approx(250.0, abs=0.05)
    assert figures["dcd_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["inbuf_rise_ps"] == pytest.approx(295.2, abs=1.0)
    assert figures["pi_cdr_ma"] == pytest.approx(1.0)
    assert figures["pi_mon_ma"] == pytest.approx(2.0)
    assert figures["vbn_ripple_uv"] == pytest.approx(100.0, rel=0.01)
    assert figures["vbnc_ripple_uv"] == pytest.approx(400.0, rel=0.01)
    assert figures["ctle_tail_ripple_pct"] == pytest.approx(2.0, rel=0.01)


def test_settling_times(uniform):
    figures, _ = uniform
    # every edge lands at once, so each settles on the first edge after its change,
    # which comes at most a period and the step later
    assert 0 < figures["pi_settle_ns"] < 1.02
    assert 0 < figures["pi_roam_settle_ns"] < 1.52
    # 0.1 LSB of a 63-LSB step after tau ln(630), a sample before each monitor edge
    assert figures["thr_settle_ns"] == pytest.approx(2 * np.log(630), abs=1.0)
    # 1 mV of a 3 mV step after tau ln(3)
    assert figures["ctle_settle_ns"] == pytest.approx(np.log(3), abs=1.0)


def test_slower_dac_settles_later(uniform):
    figures, _ = analyse(synthetic(dac_tau=4e-9), SCHEDULE)
    assert figures["thr_settle_ns"] == pytest.approx(4 * np.log(630), abs=1.0)
    assert figures["thr_settle_ns"] > uniform[0]["thr_settle_ns"] + 8


@pytest.mark.parametrize("late", [9, 40])
def test_one_late_code_is_found_on_its_own_interpolator(late):
    def monitor(code):
        return 0.6e-9 + code * PERIOD / 64 + (10e-12 if code == late else 0.0)

    figures, delays = analyse(synthetic(monitor=monitor), SCHEDULE)
    assert figures["pi_step_max_ps"] == pytest.approx(25.625, abs=0.05)
    assert figures["pi_step_min_ps"] == pytest.approx(5.625, abs=0.05)
    assert figures["cdr_step_max_ps"] == pytest.approx(15.625, abs=0.05)
    assert delays["monitor_ps"][late] - delays["monitor_ps"][late - 1] == pytest.approx(25.625, abs=0.05)


def test_wrap_step_counts():
    def data(code):
        return 0.8e-9 + code * PERIOD / 64 + (8e-12 if code == 63 else 0.0)

    figures, _ = analyse(synthetic(data=data), SCHEDULE)
    assert figures["cdr_step_min_ps"] == pytest.approx(7.625, abs=0.05)
    assert figures["cdr_step_max_ps"] == pytest.approx(23.625, abs=0.05)


@pytest.mark.parametrize("first, second", [(240e-12, 262e-12), (262e-12, 240e-12)])
def test_edge_spacing_extremes_in_either_order(first, second):
    figures, _ = analyse(synthetic(spacing=lambda code: first if code == 5 else second if code == 50
                                   else 250e-12), SCHEDULE)
    assert figures["edge_spacing_min_ps"] == pytest.approx(240.0, abs=0.1)
    assert figures["edge_spacing_max_ps"] == pytest.approx(262.0, abs=0.1)


@pytest.mark.parametrize("long_high, short_high", [(0.52e-9, 0.5e-9), (0.5e-9, 0.47e-9)])
def test_duty_error_worst_code(long_high, short_high):
    expected = max(abs(long_high - PERIOD / 2), abs(short_high - PERIOD / 2)) * 1e12
    figures, _ = analyse(synthetic(high=lambda code: long_high if code == 12 else short_high), SCHEDULE)
    assert figures["dcd_ps"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("node", [0, 2])
def test_worst_third_harmonic_on_any_mixer(node):
    figures, _ = analyse(synthetic(third=(node, 0.1)), SCHEDULE)
    assert figures["inbuf_h3_db"] == pytest.approx(20.0, abs=0.05)


def test_code_that_still_moves_raises():
    # a clock that creeps 2 ps a period never settles in its hold
    def data(code):
        return 0.8e-9 + code * PERIOD / 64

    table = synthetic(data=data)
    time = table["time"]
    window = [w for w in SCHEDULE.windows if w.kind == "code"][20]
    inside = (time > window.start) & (time < window.stop)
    table["v(clk_d)"][inside] = np.interp(time[inside] - (time[inside] - window.start) * 0.004,
                                         time, table["v(clk_d)"])
    with pytest.raises(GridError):
        analyse(table, SCHEDULE)


CLOCK_NETS = ("v(clk_d)", "v(clk_db)", "v(clk_e)", "v(clk_eb)", "v(clk_m)")


def shifted(table, shift, nets=CLOCK_NETS):
    """The clocks delayed by shift(time)."""
    time = table["time"]
    for net in nets:
        table[net] = np.interp(time - shift(time), time, table[net])
    return table


@pytest.mark.parametrize("moved_ps, fails", [(0.5, False), (1.5, True)])
def test_code_zero_moved_over_the_sweep(moved_ps, fails):
    closing = [w for w in SCHEDULE.windows if w.kind == "code"][-1]
    table = shifted(synthetic(), lambda time: np.where(time >= closing.start, moved_ps * 1e-12, 0.0),
                    ("v(clk_m)",))
    if fails:
        with pytest.raises(GridError, match="over the sweep"):
            analyse(table, SCHEDULE)
    else:
        analyse(table, SCHEDULE)


def test_start_outlasts_a_slow_bias_mode():
    # 4 ps away at the first edge and settling with 13 ns, as the clock path's bias does at ss
    # and -40 C; after 16 periods it would still be 1.2 ps away when code 0 is first timed
    table = shifted(synthetic(), lambda time: 4e-12 * np.exp(-time / 13e-9))
    figures, delays = analyse(table, SCHEDULE)
    assert delays["data_ps"][0] == pytest.approx(800.0, abs=0.05)
    assert figures["cdr_step_min_ps"] == pytest.approx(15.625, abs=0.1)


def test_short_or_incomplete_table_raises():
    with pytest.raises(GridError):
        analyse(synthetic(drop_last=40e-9), SCHEDULE)
    table = synthetic()
    del table["v(thrp)"]
    with pytest.raises(KeyError):
        analyse(table, SCHEDULE)


def test_sine_rise_time_and_harmonic():
    time = np.arange(0.0, 3e-9, 1e-12)
    sine = np.sin(2 * np.pi * 1e9 * time)
    assert rise_time(time, sine) * 1e12 == pytest.approx(295.2, abs=0.5)
    square = sum(np.sin(2 * np.pi * n * 1e9 * time) / n for n in (1, 3, 5, 7, 9, 11, 13))
    assert harmonic_db(time, square, 1e-9) == pytest.approx(20 * np.log10(3), abs=0.01)
    assert rise_time(time, square) * 1e12 < 150


def test_unwrap_across_the_period():
    delays = [0.9e-9, 0.95e-9, 0.01e-9, 0.06e-9]
    assert unwrap(delays) == pytest.approx([0.9e-9, 0.95e-9, 1.01e-9, 1.06e-9])
    assert unwrap(delays[::-1]) == pytest.approx([0.06e-9, 0.01e-9, -0.05e-9, -0.1e-9])


def test_read_table_known():
    table = read_table(CASES / "pi_wrdata_known.txt")
    assert list(table) == ["time", "v(clk_m)", "v(xmon.mix_p)"]
    assert table["v(clk_m)"] == pytest.approx([0.0, 0.9, 1.8])
    assert table["time"][1] == pytest.approx(1e-11)


@pytest.mark.parametrize("name", ["pi_wrdata_garbled.txt", "pi_wrdata_truncated.txt", "pi_wrdata_missing.txt"])
def test_read_table_bad_file_raises(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_table(CASES / name)


def test_singular_step_passes_only_when_stepping_completes():
    stepped = ("Note: Starting source stepping\nWarning: singular matrix:  check node xbias.xr4.t1\n"
               "Note: Source stepping completed\n")
    assert grid_pi.failure(stepped) is None
    assert grid_pi.failure("Note: Starting source stepping\nWarning: singular matrix:  check node x\n"
                           "Warning: source stepping failed\n") is not None
    assert grid_pi.failure(stepped + "Warning: singular matrix:  check node y\n") is not None
    assert grid_pi.failure(stepped + "doAnalyses: TRAN:  Timestep too small\n") is not None
    assert grid_pi.failure("Error: unknown subckt\n") is not None


SCHEMATIC_CTLE = """.subckt ctle inp inn vcm outp outn long cal vbn vref vdd vss
XMT2P src2_p bias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ mult=16 m=16
XMT2N src2_n bias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=16
XMB4 bias bias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2
.ends
.subckt other a vss
XMT2P src2_p bias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
.ends
"""

EXTRACTED_CTLE = """.subckt ctle inp inn vcm outp outn long cal vbn vref vdd vss
X0 vss bias src2_p vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=1
X1 src2_n bias vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=1
X2 src2_p bias vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=1
X3 src2_p mid_p outn vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=0.15
.ends
"""


def test_tail_probes_schematic():
    assert grid_pi.tail_probes(SCHEMATIC_CTLE) == ["@m.xctle.xmt2p.msky130_fd_pr__nfet_01v8[id]"]
    assert grid_pi.tail_probes(SCHEMATIC_CTLE, net="src2_n") == ["@m.xctle.xmt2n.msky130_fd_pr__nfet_01v8[id]"]


def test_tail_probes_extracted_either_orientation():
    # one finger drawn with source and drain the other way round
    assert grid_pi.tail_probes(EXTRACTED_CTLE) == ["@m.xctle.x0.msky130_fd_pr__nfet_01v8[id]",
                                                   "@m.xctle.x2.msky130_fd_pr__nfet_01v8[id]"]


def test_tail_probes_missing():
    with pytest.raises(GridError):
        grid_pi.tail_probes(".subckt other a vss\n.ends\n")
    with pytest.raises(GridError):
        grid_pi.tail_probes(SCHEMATIC_CTLE.replace("bias vss vss", "vbn vss vss"))
    with pytest.raises(GridError):
        grid_pi.tail_probes("")
