import numpy as np
import pytest

import deser
from prbs import prbs


def make_streams(cycles=40):
    data = prbs(7, 2 * cycles, seed=3)
    edges = prbs(9, 2 * cycles, seed=77)
    streams = {"de": data[0::2], "do": data[1::2], "ee": edges[0::2], "eo": edges[1::2]}
    streams["mon"] = streams["de"].copy()
    return streams


def make_word(streams, n0, monitor_shift=0):
    word = {"n0": n0}
    for field, layout in deser.LAYOUT.items():
        bits = []
        for name, offset in layout:
            index = n0 + offset - (monitor_shift if name == "mon" else 0)
            bits.append(int(streams[name][index]))
        word[field] = bits
    return word


def make_words(streams, first=1, count=8, **options):
    return [make_word(streams, first + 4 * k, **options) for k in range(count)]


# layout

def test_even_partner():
    assert deser.even_partner(-1) == (-1, 6)
    assert deser.even_partner(0) == (0, 0)
    assert deser.even_partner(2) == (0, 4)
    assert deser.even_partner(3) == (0, 6)


def test_word_in_range():
    assert not deser.word_in_range({"n0": 0}, 40)
    assert deser.word_in_range({"n0": 1}, 40)
    assert deser.word_in_range({"n0": 36}, 40)
    assert not deser.word_in_range({"n0": 37}, 40)


# latency

def test_latency_clean_words():
    streams = make_streams()
    errors, checked = deser.latency_errors(make_words(streams), streams)
    assert (errors, checked) == (0, 8 * 16)


def test_latency_catches_one_cycle_slip():
    streams = make_streams()
    words = make_words(streams)
    for word in words:
        word["n0"] -= 1
    errors, checked = deser.latency_errors(words, streams)
    # the first word now starts at cycle 0 and is left out
    assert checked == 7 * 16
    expected = 0
    for word in words[1:]:
        for field in ("d", "e"):
            for bit, (name, offset) in zip(word[field], deser.LAYOUT[field]):
                expected += bit != streams[name][word["n0"] + offset]
    assert errors == expected > 30


def test_latency_catches_swapped_even_and_odd():
    streams = make_streams()
    words = make_words(streams)
    for word in words:
        word["d"] = [word["d"][k ^ 1] for k in range(8)]
    errors, _ = deser.latency_errors(words, streams)
    expected = sum(int(streams["de"][n] != streams["do"][n]) for w in words for n in range(w["n0"], w["n0"] + 4))
    assert errors == 2 * expected > 20


def test_latency_counts_undecided_bits():
    streams = make_streams()
    words = make_words(streams)
    words[2]["e"][5] = None
    words[4]["d"][0] = None
    assert deser.latency_errors(words, streams)[0] == 2


def test_latency_skips_words_outside_the_streams():
    streams = make_streams(cycles=20)
    words = make_words(streams, first=1, count=4)
    bogus = {"n0": 0, "d": [1] * 8, "e": [1] * 8, "m": [1] * 4}
    late = {"n0": 17, "d": [1] * 8, "e": [1] * 8, "m": [1] * 4}
    assert deser.latency_errors([bogus] + words + [late], streams) == (0, 4 * 16)


# pairing

def test_pairing_clean_words():
    streams = make_streams()
    errors, checked = deser.pairing_errors(make_words(streams), 40)
    # the first word has no earlier word for m[0]
    assert (errors, checked) == (0, 8 * 4 - 1)


def test_pairing_catches_monitor_one_cycle_late():
    streams = make_streams()
    words = make_words(streams, monitor_shift=1)
    errors, checked = deser.pairing_errors(words, 40)
    de = streams["de"]
    expected = 0
    for word in words:
        for i, (_, offset) in enumerate(deser.M_LAYOUT):
            if word is words[0] and i == 0:
                continue
            n = word["n0"] + offset
            expected += de[n - 1] != de[n]
    assert errors == expected > 5
    assert checked == 31


def test_pairing_catches_monitor_beside_the_same_word_position():
    # m[i] taken as the even bit in d[2i] is the R5 mistake: one cycle early
    streams = make_streams()
    words = make_words(streams, monitor_shift=-1)
    assert deser.pairing_errors(words, 40)[0] > 5


def test_pairing_across_a_missing_word():
    streams = make_streams()
    words = make_words(streams)
    del words[3]
    errors, checked = deser.pairing_errors(words, 40)
    assert (errors, checked) == (0, 7 * 4 - 2)


def test_pairing_bad_input_raises():
    streams = make_streams()
    words = make_words(streams)
    with pytest.raises(ValueError):
        deser.pairing_errors(words + [dict(words[0])], 40)
    words[1]["m"] = words[1]["m"][:3]
    with pytest.raises(ValueError):
        deser.pairing_errors(words, 40)


def test_latency_bad_input_raises():
    streams = make_streams()
    words = make_words(streams)
    words[0]["d"] = words[0]["d"][:7]
    with pytest.raises(ValueError):
        deser.latency_errors(words, streams)
    words = make_words(streams)
    words[0]["e"][3] = 2
    with pytest.raises(ValueError):
        deser.latency_errors(words, streams)
    broken = dict(streams)
    del broken["eo"]
    with pytest.raises(ValueError):
        deser.latency_errors(make_words(streams), broken)
    broken = dict(streams, do=np.full(40, 3))
    with pytest.raises(ValueError):
        deser.latency_errors(make_words(streams), broken)


# waveforms

def square(time, period, delay, vdd):
    return np.where(((time - delay) % period) < period / 2, vdd, 0.0)


def synthetic_waves(streams, vdd, start, delay, divider, load_phase):
    """Ideal output waveforms of the stated layout, loaded every four cycles.

    Words load a little after clk_d falling edge c + 0.5 and hold the bits
    that the shift registers took at rising edge c, so n0 = c - 4. clk250
    rises `divider` after falling edge c + 2.5.
    """
    period = deser.PERIOD
    time = np.arange(0, start + 40 * period, 2e-12)
    waves = {"time": time, "clk_d": square(time, period, start + delay, vdd)}
    loads = load_phase + 4 * np.arange(10)
    waves["clk250"] = square(time, 4 * period, start + delay + (loads[0] + 2.5) * period + divider, vdd)
    for field, layout in deser.LAYOUT.items():
        for i, (name, offset) in enumerate(layout):
            wave = np.zeros_like(time)
            for c in loads:
                n0 = c - 4
                moment = start + delay + (c + 0.5) * period + divider / 2
                if 0 <= n0 + offset < len(streams[name]):
                    wave[time >= moment] = vdd * streams[name][n0 + offset]
            waves[f"{field}{i}"] = wave
    return waves


@pytest.mark.parametrize("divider", [0.3e-9, 0.65e-9, 0.95e-9])
@pytest.mark.parametrize("delay", [0.12e-9, 0.4e-9])
def test_read_words_known_answer(delay, divider):
    streams = make_streams()
    vdd = 1.8
    start = 1e-9
    waves = synthetic_waves(streams, vdd, start, delay, divider, load_phase=6)
    words, measured = deser.read_words(waves["time"], waves, vdd, start, delay)
    assert measured == pytest.approx(divider, abs=5e-12)
    assert [w["n0"] for w in words if w["n0"] >= 2][:3] == [2, 6, 10]
    errors, checked = deser.latency_errors(words, streams)
    assert checked >= 6 * 16 and errors == 0
    assert deser.pairing_errors(words, len(streams["de"]))[0] == 0


def test_read_words_sees_a_late_clk250():
    # clk250 one clk_d cycle late puts the words one cycle off their n0
    streams = make_streams()
    vdd = 1.8
    waves = synthetic_waves(streams, vdd, 1e-9, 0.12e-9, 0.3e-9, load_phase=6)
    late = synthetic_waves(streams, vdd, 1e-9, 0.12e-9, 1.3e-9, load_phase=6)
    shifted = dict(waves, clk250=late["clk250"])
    words, _ = deser.read_words(waves["time"], shifted, vdd, 1e-9, 0.12e-9)
    assert deser.latency_errors(words, streams)[0] > 30


def test_read_words_bad_input_raises():
    streams = make_streams()
    waves = synthetic_waves(streams, 1.8, 1e-9, 0.12e-9, 0.3e-9, load_phase=6)
    with pytest.raises(ValueError):
        deser.read_words(waves["time"], waves, 1.8, 1e-9, 0.6e-9)
    del waves["m3"]
    with pytest.raises(ValueError):
        deser.read_words(waves["time"], waves, 1.8, 1e-9, 0.12e-9)


def test_level():
    assert deser.level(1.7, 1.8) == 1
    assert deser.level(0.1, 1.8) == 0
    assert deser.level(0.9, 1.8) is None


def test_mean_current():
    time = np.linspace(0, 4e-9, 4001)
    current = 1e-3 + 5e-4 * np.sin(2 * np.pi * time / 1e-9)
    assert deser.mean_current(time, current, 0.5e-9, 3.5e-9) == pytest.approx(1e-3, rel=1e-4)
    current = np.where(time < 2e-9, 1e-3, 3e-3)
    assert deser.mean_current(time, current, 1e-9, 3e-9) == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(ValueError):
        deser.mean_current(time, current, 1e-9, 5e-9)


# stimulus and deck

def test_stream_pwl_centres_edges():
    pairs = deser.stream_pwl([0, 1, 1, 0], [1e-9, 2e-9, 3e-9, 4e-9], 1.8)
    flat = [x for pair in pairs for x in pair]
    assert flat == pytest.approx([0, 0, 2e-9 - 20e-12, 0, 2e-9 + 20e-12, 1.8,
                                  4e-9 - 20e-12, 1.8, 4e-9 + 20e-12, 0])


def test_stimulus_exercises_both_extremes_at_every_roam():
    streams, changes = deser.stimulus(deser.nominal_offsets())
    assert np.array_equal(streams["mon"], streams["de"])
    cycle = deser.START + np.arange(deser.CYCLES) * deser.PERIOD
    late = changes["mon"] - cycle
    for k, roam in enumerate(deser.ROAMS):
        part = slice(k * deser.SEGMENT, (k + 1) * deser.SEGMENT)
        moves = np.nonzero(np.diff(streams["mon"]))[0] + 1
        moves = moves[(moves >= part.start) & (moves < part.stop)]
        clock_to_q = late[moves] - roam * deser.CODE
        assert np.isclose(clock_to_q, 60e-12).any() and np.isclose(clock_to_q, 450e-12).any()


def test_stimulus_places_the_monitor_from_measured_offsets():
    nominal = deser.nominal_offsets()
    assert nominal == {-16: pytest.approx(-250e-12), 0: 0.0, 16: pytest.approx(250e-12)}
    late = {roam: offset + 30e-12 * (roam > 0) - 12e-12 * (roam < 0) for roam, offset in nominal.items()}
    _, base = deser.stimulus(nominal)
    _, moved = deser.stimulus(late)
    shift = moved["mon"] - base["mon"]
    for k, roam in enumerate(deser.ROAMS):
        part = shift[k * deser.SEGMENT:(k + 1) * deser.SEGMENT]
        assert part == pytest.approx(late[roam] - nominal[roam], abs=1e-15)
    assert np.array_equal(moved["de"], base["de"])
    with pytest.raises(ValueError):
        deser.stimulus({0: 0.0, 16: 250e-12})


def offset_table(monitor_after):
    """clk_d at 0.6 ns in every period, clk_m after it by each roam's offset in its step."""
    from test_clock_path import square
    stop = deser.clock_path.change_time(len(deser.ROAMS) + 1)
    time = np.arange(0.0, stop, 2e-12)
    data = np.arange(0.6e-9, stop - 1e-9, 1e-9)
    monitor = data.copy()
    for step, roam in enumerate(deser.ROAMS, start=1):
        inside = (data >= deser.clock_path.change_time(step)) & (data < deser.clock_path.change_time(step + 1))
        monitor[inside] += monitor_after[roam]
    return {"time": time, "v(clk_d)": square(time, data, data + 0.5e-9),
            "v(clk_m)": square(time, monitor, monitor + 0.5e-9)}


def test_monitor_offsets_known_answer():
    after = {-16: -262e-12, 0: -9e-12, 16: 241e-12}
    found = deser.monitor_offsets(offset_table(after), 1.8)
    assert found == {roam: pytest.approx(value, abs=0.05e-12) for roam, value in after.items()}


def test_monitor_offsets_need_every_step():
    table = offset_table({-16: -250e-12, 0: 0.0, 16: 250e-12})
    short = table["time"] < deser.clock_path.change_time(len(deser.ROAMS))
    with pytest.raises(deser.clock_path.BenchError):
        deser.monitor_offsets({name: values[short] for name, values in table.items()}, 1.8)


def test_parse_delays():
    text = "x\ndelay_clk_d = 1.1e-10\ndelay_clk_db = 9e-11\ndelay_clk_e = 8e-11\ndelay_clk_eb = 8.5e-11\n"
    assert deser.parse_delays(text)["clk_db"] == pytest.approx(9e-11)
    with pytest.raises(deser.SimulationError):
        deser.parse_delays(text.replace("delay_clk_e =", "delay_clk_x ="))
    with pytest.raises(deser.SimulationError):
        deser.parse_delays(text.replace("1.1e-10", "6e-10"))


def test_deck_moves_each_source_by_its_clock():
    streams, changes = deser.stimulus(deser.nominal_offsets())
    text = deser.deck("header.spice", "netlist.spice", streams, changes, 1.8, "out.dat")
    assert "let pwl_do = base_do + delay_clk_db * mask_do" in text
    assert "let pwl_mon = base_mon + delay_clk_d * mask_mon" in text
    assert "xdut de do ee eo mon clk_d_deser clk_db_deser clk_e_deser clk_eb_deser d7 d6" in text
    # every clock drives a slicer's clock pin and its own deserialiser branch from one node
    for name in ("clk_d", "clk_db", "clk_e", "clk_eb"):
        assert f"x{name} {name}_in {name} vdd_clk 0 clkbuf" in text
        assert f"x{name}_branch {name}_in {name}_deser vdd_clk 0 clkbuf" in text
        assert f"x{name}_slicer {name} vdd_clk 0 slicer_clock" in text


def test_branch_delay_known_answer():
    time = np.arange(0.0, 10e-9, 1e-12)
    clock = np.where(np.mod(time, 1e-9) < 0.5e-9, 1.8, 0.0)
    branch = np.where(np.mod(time - 23e-12, 1e-9) < 0.5e-9, 1.8, 0.0)
    assert deser.branch_delay(time, clock, branch, 1.8) == pytest.approx(23e-12, abs=2e-12)
    # swapped, the branch would be nearly a period late
    with pytest.raises(ValueError):
        deser.branch_delay(time, branch, clock, 1.8)
    with pytest.raises(ValueError):
        deser.branch_delay(time, clock, np.zeros_like(time), 1.8)
