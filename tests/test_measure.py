"""Linearity, settling, test-mode rebuild and wrdata reader on signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

from brace.linearity import endpoint_fit, inl_max_lsb
from brace.readings import read_wrdata
from brace.settling import (dump_level, falling_edge, held_level, held_scale, settling_time, step_settling,
                            wrong_way_excursion)
from brace.testmode import rebuild_error_lsb, rebuild_inl, rebuild_levels

CASES = Path(__file__).resolve().parent / "cases"
CODES = np.arange(256)
LSB = 4.7e-3


def ideal(offset=0.02, lsb=LSB):
    return offset + lsb * CODES


# linearity

def test_ideal_line_with_offset_and_gain_has_no_error():
    fit = endpoint_fit(ideal(offset=-0.3, lsb=3.1e-3))
    assert fit.lsb == pytest.approx(3.1e-3, rel=1e-12)
    assert np.allclose(fit.inl, 0, atol=1e-9)
    assert np.allclose(fit.dnl, 0, atol=1e-9)
    assert fit.dnl.size == 255


def test_one_high_code_gives_positive_inl_and_a_dnl_pair():
    levels = ideal()
    levels[100] += 0.3 * LSB
    fit = endpoint_fit(levels)
    assert fit.inl[100] == pytest.approx(0.3, abs=1e-9)
    assert np.allclose(np.delete(fit.inl, 100), 0, atol=1e-9)
    assert fit.dnl[99] == pytest.approx(0.3, abs=1e-9)
    assert fit.dnl[100] == pytest.approx(-0.3, abs=1e-9)
    assert fit.inl_max == pytest.approx(0.3, abs=1e-9)


def test_bow_against_the_endpoint_line():
    # a bow of 0.5 LSB at mid-scale leaves the endpoints and the LSB alone
    bow = 0.5 * 4 * CODES * (255 - CODES) / 255**2
    levels = ideal() + bow * LSB
    fit = endpoint_fit(levels)
    assert fit.lsb == pytest.approx(LSB, rel=1e-12)
    assert np.allclose(fit.inl, bow, atol=1e-9)
    assert fit.inl_max == pytest.approx(bow.max(), abs=1e-9)


def test_current_levels_work_like_voltages():
    assert inl_max_lsb(100e-9 * CODES + np.where(CODES == 7, 40e-9, 0.0)) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.7, -0.4), (-0.4, 0.7), (-0.7, 0.4), (0.4, -0.7)])
def test_largest_inl_in_either_order_and_sign(first, second):
    levels = ideal()
    levels[50] += first * LSB
    levels[200] += second * LSB
    assert inl_max_lsb(levels) == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.9, -0.2), (-0.2, 0.9), (-0.9, 0.2), (0.2, -0.9)])
def test_largest_dnl_in_either_order(first, second):
    levels = ideal()
    levels[60:] += first * LSB
    levels[190:] += second * LSB
    # the endpoint line stretches the LSB by both steps together
    scale = 255 / (255 + first + second)
    fit = endpoint_fit(levels)
    expected = max(abs((1 + first) * scale - 1), abs((1 + second) * scale - 1))
    assert fit.dnl_max == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("levels, reason", [
    (ideal()[:255], "expected 256"),
    (np.append(ideal(), 1.3), "expected 256"),
    (ideal().reshape(16, 16), "expected 256"),
    (np.where(CODES == 9, np.nan, ideal()), "code 9 is nan"),
    (np.where(CODES == 3, np.inf, ideal()), "code 3 is inf"),
    (["0.1"] * 255 + ["garbage"], "not numbers"),
    (None, "no data"),
    (np.full(256, 0.6), "must be positive"),
    (ideal()[::-1], "must be positive"),
])
def test_linearity_refuses_bad_levels(levels, reason):
    with pytest.raises(ValueError, match=reason):
        endpoint_fit(levels)


# settling

def step_record(start, final, tau=66e-9, t0=2e-6, stop=3e-6, dt=0.1e-9):
    time = np.arange(0, stop, dt)
    signal = np.where(time < t0, start, final + (start - final) * np.exp(-(time - t0) / tau))
    return time, signal


@pytest.mark.parametrize("start, final", [(0.0, 1.2), (1.2, 0.0)])
def test_exponential_step_settles_in_ln_of_the_band(start, final):
    lsb = 1.2 / 255
    time, signal = step_record(start, final)
    # full scale is 255 LSB, so the band of 0.5 LSB is reached after tau ln(510)
    expected = 66e-9 * np.log(510)
    assert settling_time(time, signal, 2e-6, final, 0.5 * lsb) == pytest.approx(expected, abs=0.05e-9)


def test_settling_counts_the_last_entry_into_the_band():
    time, signal = step_record(0.0, 1.0)
    kick = (time > 2.6e-6) & (time < 2.62e-6)
    signal = np.where(kick, 1.0 + 0.01, signal)
    assert settling_time(time, signal, 2e-6, 1.0, 0.002) == pytest.approx(0.62e-6, abs=0.2e-9)


@pytest.mark.parametrize("big_first", [True, False])
def test_later_excursion_wins_whatever_its_size(big_first):
    time = np.arange(0, 1e-6, 1e-9)
    signal = np.zeros_like(time)
    sizes = (0.5, 0.02) if big_first else (0.02, 0.5)
    signal[(time >= 200e-9) & (time < 300e-9)] = sizes[0]
    signal[(time >= 500e-9) & (time < 600e-9)] = -sizes[1]
    # the last sample outside is at 599 ns, the band is crossed on the way to 600 ns
    fraction = (sizes[1] - 0.01) / sizes[1]
    expected = 599e-9 + fraction * 1e-9 - 100e-9
    assert settling_time(time, signal, 100e-9, 0.0, 0.01) == pytest.approx(expected, abs=1e-12)


def test_signal_that_never_leaves_the_band_settles_at_once():
    time = np.linspace(0, 1e-6, 101)
    assert settling_time(time, np.full_like(time, 0.5), 0.2e-6, 0.5, 1e-3) == 0.0


def clock_record():
    # 0 to 1.2 V, rising at 0.5 us, falling at 1.0 us and 2.0 us, 1 ns edges
    time = np.arange(0, 2.5e-6, 0.1e-9)
    points = [(0, 0), (0.5e-6, 0), (0.501e-6, 1.2), (1.0e-6, 1.2), (1.001e-6, 0),
              (1.5e-6, 0), (1.501e-6, 1.2), (2.0e-6, 1.2), (2.001e-6, 0), (2.5e-6, 0)]
    return time, np.interp(time, *zip(*points))


def test_falling_edge_is_the_midpoint_of_the_falling_ramp():
    time, clock = clock_record()
    # the rising edge at 0.5 us comes first and must be passed over
    assert falling_edge(time, clock) == pytest.approx(1.0005e-6, abs=1e-12)
    assert falling_edge(time, clock, after=1.2e-6) == pytest.approx(2.0005e-6, abs=1e-12)


def test_falling_edge_of_an_inverted_clock_is_not_the_rising_one():
    time, clock = clock_record()
    assert falling_edge(time, 1.2 - clock) == pytest.approx(0.5005e-6, abs=1e-12)


def test_step_settling_times_from_the_clock_edge():
    time, clock = clock_record()
    signal = np.where(time < 1.0005e-6, 0.0, 1.0 - np.exp(-(time - 1.0005e-6) / 50e-9))
    assert step_settling(time, signal, clock, 1.0, 1e-3) == pytest.approx(50e-9 * np.log(1000), abs=0.05e-9)


def test_unsettled_record_is_an_error_not_a_long_time():
    time, signal = step_record(0.0, 1.2, tau=400e-9)
    with pytest.raises(ValueError, match="end of the record"):
        settling_time(time, signal, 2e-6, 1.2, 1.2 / 510)


@pytest.mark.parametrize("change, reason", [
    (lambda t, s: (t[:-1], s), "shape"),
    (lambda t, s: (t[::-1], s), "backwards"),
    (lambda t, s: (t, np.where(t > 2.5e-6, np.nan, s)), "NaN"),
    (lambda t, s: (t, ["x"] * len(s)), "not numbers"),
    (lambda t, s: (t[:1], s[:1]), "at least 2"),
])
def test_settling_refuses_bad_waveforms(change, reason):
    time, signal = change(*step_record(0.0, 1.0))
    with pytest.raises(ValueError, match=reason):
        settling_time(time, signal, 2e-6, 1.0, 0.01)


@pytest.mark.parametrize("t0, final, half_band, reason", [
    (5e-6, 1.0, 0.01, "outside the record"),
    (-1e-9, 1.0, 0.01, "outside the record"),
    (2e-6, 1.0, 0.0, "must be positive"),
    (2e-6, 1.0, -0.01, "must be positive"),
    (2e-6, np.nan, 0.01, "final value"),
])
def test_settling_refuses_bad_arguments(t0, final, half_band, reason):
    time, signal = step_record(0.0, 1.0)
    with pytest.raises(ValueError, match=reason):
        settling_time(time, signal, t0, final, half_band)


def glitch_record(start, final, kick):
    # a step at 2 us that first moves `kick` volts the wrong way for 10 ns, then settles
    time, signal = step_record(start, final)
    first = (time >= 2e-6) & (time < 2.01e-6)
    return time, np.where(first, start - kick * np.sign(final - start), signal)


@pytest.mark.parametrize("start, final, kick", [(0.0, 1.2, 0.018), (1.2, 0.0, 0.075)])
def test_wrong_way_excursion_of_either_step(start, final, kick):
    time, signal = glitch_record(start, final, kick)
    assert wrong_way_excursion(time, signal, 1.9e-6, 2.9e-6, start, final) == pytest.approx(kick, abs=1e-12)


@pytest.mark.parametrize("start, final", [(0.0, 1.2), (1.2, 0.0)])
def test_a_move_the_right_way_is_no_excursion(start, final):
    time, signal = step_record(start, final)
    assert wrong_way_excursion(time, signal, 1.9e-6, 2.9e-6, start, final) == 0.0


def test_excursion_outside_the_window_is_not_counted():
    time, signal = glitch_record(0.0, 1.2, 0.05)
    assert wrong_way_excursion(time, signal, 2.5e-6, 2.9e-6, 0.0, 1.2) == 0.0


@pytest.mark.parametrize("t0, t1, start, final, reason", [
    (1.9e-6, 2.9e-6, 0.5, 0.5, "no direction"),
    (1.9e-6, 2.9e-6, np.nan, 1.0, "no direction"),
    (1.9e-6, 4e-6, 0.0, 1.0, "not inside"),
    (2.5e-6, 2.0e-6, 0.0, 1.0, "not inside"),
])
def test_excursion_refuses_bad_arguments(t0, t1, start, final, reason):
    time, signal = step_record(0.0, 1.0)
    with pytest.raises(ValueError, match=reason):
        wrong_way_excursion(time, signal, t0, t1, start, final)


def test_held_level_adds_the_rest_of_an_exponential_tail():
    time = np.linspace(0, 8e-6, 8001)
    signal = 1.2 - 0.01 * np.exp(-time / 2e-6)
    level, tail = held_level(time, signal, 7.99e-6, 1e-6, 1e-6)
    assert level == pytest.approx(1.2, abs=1e-6)
    assert tail == pytest.approx(0.01 * np.exp(-7.99 / 2), rel=1e-3)


def test_held_level_takes_a_tail_just_under_the_longest_time_constant():
    time = np.linspace(0, 4e-6, 4001)
    signal = 0.01 * np.exp(-time / 9e-6)
    level, _ = held_level(time, signal, 3.99e-6, 1e-6, 1e-9)
    assert level == pytest.approx(0.0, abs=1e-6)


def test_held_level_of_a_flat_hold_is_its_last_reading():
    time = np.linspace(0, 4e-6, 401)
    signal = 0.3 + 1e-9 * np.sin(time * 1e7)
    level, tail = held_level(time, signal, 3.99e-6, 1e-6, 1e-6)
    assert level == pytest.approx(0.3, abs=1e-8)
    assert tail == 0.0


@pytest.mark.parametrize("shape, reason", [
    (lambda time: 0.01 * time / 1e-6, "not a settling tail"),
    (lambda time: 0.01 * np.exp(time / 1e-6), "not a settling tail"),
    (lambda time: 0.01 * np.exp(-time / 12e-6), "not a settling tail"),
])
def test_held_level_refuses_a_hold_that_has_not_settled(shape, reason):
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(ValueError, match=reason):
        held_level(time, shape(time), 3.99e-6, 1e-6, 1e-6)


@pytest.mark.parametrize("end, span, floor, reason", [
    (4.5e-6, 1e-6, 1e-6, "not inside the record"),
    (1.5e-6, 1e-6, 1e-6, "not inside the record"),
    (3e-6, 0.0, 1e-6, "span is 0"),
    (3e-6, 1e-6, 0.0, "floor is 0"),
])
def test_held_level_refuses_bad_arguments(end, span, floor, reason):
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(ValueError, match=reason):
        held_level(time, np.zeros_like(time), end, span, floor)


def test_held_scale_gives_both_levels_their_lsb_and_the_larger_tail():
    time = np.linspace(0, 8e-6, 8001)
    # full scale held to 4 us with a tail, then code 0 held flat
    signal = np.where(time < 4e-6, 1.2 - 0.01 * np.exp(-time / 1e-6), 0.003)
    full, zero, lsb, tail = held_scale(time, signal, 3.99e-6, 7.99e-6, 1e-6, 1e-6)
    assert full == pytest.approx(1.2, abs=1e-6)
    assert zero == pytest.approx(0.003, abs=1e-9)
    assert lsb == pytest.approx((1.2 - 0.003) / 255, rel=1e-5)
    assert tail == pytest.approx(0.01 * np.exp(-3.99), rel=1e-3)


def test_held_scale_refuses_full_scale_at_or_under_code_0():
    time = np.linspace(0, 8e-6, 801)
    with pytest.raises(ValueError, match="not above code 0"):
        held_scale(time, np.full_like(time, 0.5), 3.99e-6, 7.99e-6, 1e-6, 1e-6)


def test_dump_level_is_the_highest_after_the_start():
    time = np.linspace(0, 4e-6, 401)
    dump = np.where(time < 1e-6, 3.3, 1e-4 * np.sin(time * 1e7))
    assert dump_level(time, dump, 1.5e-6) == pytest.approx(1e-4, rel=1e-2)


@pytest.mark.parametrize("after, reason", [
    (0.5e-6, "dump flag is set"),
    (5e-6, "outside the record"),
])
def test_dump_level_refuses_a_set_flag_and_a_start_outside_the_record(after, reason):
    time = np.linspace(0, 4e-6, 401)
    dump = np.where(time < 1e-6, 3.3, 0.0)
    with pytest.raises(ValueError, match=reason):
        dump_level(time, dump, after)


def test_clock_without_a_falling_edge_is_an_error():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="flat"):
        falling_edge(time, np.full_like(time, 1.2))
    with pytest.raises(ValueError, match="no falling edge"):
        falling_edge(time, np.linspace(0, 1.2, 11))
    time, clock = clock_record()
    with pytest.raises(ValueError, match="no falling edge"):
        falling_edge(time, clock, after=2.1e-6)


# test-mode rebuild

def source_steps():
    # every source slightly off its weight, each by a different amount
    unary = 16 * LSB * (1 + 0.01 * np.sin(np.arange(1, 16)))
    binary = LSB * np.array([1, 2, 4, 8]) * (1 + np.array([0.03, -0.02, 0.015, -0.01]))
    return unary, binary


def readings_for(off, unary, binary):
    return np.concatenate(([off], off + unary, off + binary))


def direct_sweep(off, unary, binary):
    return np.array([off + unary[: k >> 4].sum() + sum(binary[j] for j in range(4) if k >> j & 1)
                     for k in CODES])


def test_rebuild_puts_each_reading_at_its_own_code():
    off = 0.013
    readings = off + np.arange(20) * 1e-3
    levels = rebuild_levels(readings)
    assert levels[0] == pytest.approx(off)
    # U1 alone is code 16, B0 alone is code 1, B3 alone is code 8
    assert levels[16] - off == pytest.approx(1e-3)
    assert levels[1] - off == pytest.approx(16e-3)
    assert levels[8] - off == pytest.approx(19e-3)
    # code 0x5A turns on U1..U5, B1 and B3
    assert levels[0x5A] - off == pytest.approx(1e-3 * (1 + 2 + 3 + 4 + 5 + 17 + 19))


def test_rebuild_of_superposed_sources_matches_the_sweep():
    off = 0.02
    unary, binary = source_steps()
    readings = readings_for(off, unary, binary)
    direct = direct_sweep(off, unary, binary)
    assert np.allclose(rebuild_levels(readings), direct, rtol=0, atol=1e-12)
    assert rebuild_error_lsb(readings, direct) == pytest.approx(0, abs=1e-9)
    assert rebuild_inl(readings).inl_max == pytest.approx(endpoint_fit(direct).inl_max, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.1, -0.25), (-0.25, 0.1), (0.25, -0.1)])
def test_rebuild_error_is_the_largest_inl_difference(first, second):
    off = 0.02
    unary, binary = source_steps()
    readings = readings_for(off, unary, binary)
    direct = direct_sweep(off, unary, binary)
    lsb = endpoint_fit(direct).lsb
    direct[77] += first * lsb
    direct[181] += second * lsb
    assert rebuild_error_lsb(readings, direct) == pytest.approx(0.25, abs=1e-9)


def test_rebuild_error_sees_a_swapped_binary_pair():
    off = 0.02
    unary, binary = source_steps()
    direct = direct_sweep(off, unary, binary)
    swapped = readings_for(off, unary, binary[[1, 0, 2, 3]])
    # code 1 then reads B1 instead of B0, one LSB off and rescaled by the line
    assert rebuild_error_lsb(swapped, direct) > 0.9


@pytest.mark.parametrize("readings, reason", [
    (np.zeros(19), "expected 20"),
    (np.zeros(21), "expected 20"),
    (np.where(np.arange(20) == 4, np.nan, 0.1), "reading 4 is nan"),
    (["1"] * 19 + ["?"], "not numbers"),
    (None, "no data"),
    (np.full(20, 0.3), "must be positive"),
])
def test_rebuild_refuses_bad_readings(readings, reason):
    with pytest.raises(ValueError, match=reason):
        rebuild_inl(readings)


def test_rebuild_error_refuses_a_bad_sweep():
    unary, binary = source_steps()
    with pytest.raises(ValueError, match="direct sweep"):
        rebuild_error_lsb(readings_for(0.02, unary, binary), np.zeros(200))


# wrdata tables

def test_reader_returns_named_columns():
    table = read_wrdata(CASES / "measure_dc.txt")
    assert list(table) == ["v-sweep", "v(vout)", "i(VCODE)"]
    assert np.array_equal(table["v-sweep"], [0, 1, 2, 3, 4])
    assert np.allclose(table["v(vout)"], table["v-sweep"] / 2)
    assert np.allclose(table["i(VCODE)"], -table["v-sweep"] / 2000)


def test_reader_matches_names_without_case():
    table = read_wrdata(CASES / "measure_dc.txt", "V(VOUT)", "i(vcode)")
    assert list(table) == ["V(VOUT)", "i(vcode)"]
    assert table["V(VOUT)"][4] == 2.0


@pytest.mark.parametrize("name, columns, reason", [
    ("measure_missing.txt", (), "no such file"),
    ("measure_dc.txt", ("v(vref)",), "v\\(vref\\) is missing"),
    ("measure_short_row.txt", (), ":4: 2 fields"),
    ("measure_garbled.txt", ("v(vout)",), ":5: not a row of numbers"),
    ("measure_nan.txt", (), ":3: v\\(vout\\) is nan"),
    ("measure_header_only.txt", (), "no data"),
])
def test_reader_refuses_bad_tables(name, columns, reason):
    with pytest.raises(ValueError, match=reason):
        read_wrdata(CASES / name, *columns)
