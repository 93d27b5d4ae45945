import cmath
import math
import struct
from pathlib import Path

import pytest

from apaphasedac import measure
from apaphasedac.measure import MeasureError


def exponential_step(edge=0.1e-6, start=1.0, step=-0.5, tau=65e-9, stop=3e-6, dt=1e-9):
    time, value = [], []
    points = int(round(stop / dt))
    for k in range(points + 1):
        t = k * dt
        time.append(t)
        value.append(start if t < edge else start + step * (1 - math.exp(-(t - edge) / tau)))
    return time, value


# linearity

def test_ideal_ramp_is_linear():
    dnl, inl = measure.linearity([2e-9 + k * 39.2e-9 for k in range(256)])
    assert max(map(abs, dnl)) < 1e-9 and max(map(abs, inl)) < 1e-9


def test_mid_code_jump():
    currents = [float(k) if k < 128 else k + 0.6 for k in range(256)]
    dnl, inl = measure.linearity(currents)
    lsb = 255.6 / 255
    assert dnl[127] == pytest.approx(1.6 / lsb - 1, abs=1e-9)
    assert measure.worst(dnl) == pytest.approx(0.5962, abs=1e-3)
    assert abs(measure.worst(inl)) == pytest.approx(0.2981, abs=1e-3)


def test_linearity_is_scale_free_but_not_sign_free():
    currents = [float(k) if k < 128 else k + 0.6 for k in range(256)]
    doubled = [2 * c for c in currents]
    assert measure.worst(measure.linearity(doubled)[0]) == pytest.approx(0.5962, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.linearity(currents[::-1])


def test_linearity_needs_every_code():
    with pytest.raises(MeasureError):
        measure.linearity([float(k) for k in range(255)])


@pytest.mark.parametrize("values,expected", [([0.2, -0.5], -0.5), ([-0.5, 0.2], -0.5),
                                             ([0.5, -0.2], 0.5), ([-0.2, 0.5], 0.5)])
def test_worst_in_both_orders(values, expected):
    assert measure.worst(values) == expected


def test_codes_of_rejects_a_short_or_shifted_sweep():
    assert measure.codes_of([float(k) for k in range(256)])[-1] == 255
    with pytest.raises(MeasureError):
        measure.codes_of([float(k) + 1 for k in range(256)])


# settling: 0.5 V with tau 65 ns settles to 0.5 LSB of 1.96 mV in 65 ns x ln(0.5 / 0.98 mV)

def test_synthetic_step_settles_in_405_ns():
    time, value = exponential_step()
    t = measure.settling_time(time, value, 0.1e-6, 0.5 * 1.96e-3)
    assert t == pytest.approx(0.405e-6, rel=0.02)


def test_slower_step_takes_twice_as_long():
    time, value = exponential_step(tau=130e-9, stop=4e-6)
    assert measure.settling_time(time, value, 0.1e-6, 0.98e-3) == pytest.approx(0.81e-6, rel=0.02)


def test_rising_step_and_late_edge():
    time, value = exponential_step(start=0.5, step=0.5)
    assert measure.settling_time(time, value, 0.1e-6, 0.98e-3) == pytest.approx(0.405e-6, rel=0.02)
    # counted from a later edge the same output has settled sooner
    assert measure.settling_time(time, value, 0.2e-6, 0.98e-3) == pytest.approx(0.305e-6, rel=0.03)


def test_record_that_ends_too_soon_fails():
    time, value = exponential_step(stop=0.45e-6)
    with pytest.raises(MeasureError, match="ends before"):
        measure.settling_time(time, value, 0.1e-6, 0.98e-3)


def test_settling_rejects_bad_input():
    time, value = exponential_step(stop=1e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, value, 2e-6, 1e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(time[::-1], value, 0.1e-6, 1e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(time, value, 0.1e-6, 0)


# settling against the operating point at code 255

def test_step_settles_against_a_given_final_value():
    time, value = exponential_step()
    assert measure.settling_time(time, value, 0.1e-6, 0.98e-3, final=0.5) == pytest.approx(0.405e-6, rel=0.02)
    # judged against a final value 0.5 mV lower, the same record settles later
    later = measure.settling_time(time, value, 0.1e-6, 0.98e-3, final=0.4995)
    assert later == pytest.approx(65e-9 * math.log(0.5 / 0.48e-3), rel=0.02)
    measure.check_record_end(time, value, 0.5, 0.98e-3, 0.5e-6)


def test_record_whose_end_is_still_moving_fails():
    time, value = exponential_step(tau=1e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.check_record_end(time, value, 0.5, 0.98e-3, 0.5e-6)


def test_record_drifting_out_of_the_band_fails():
    # inside the band at the end (0.9 mV), but 0.45 mV/us carries it out within another 0.5 us
    time, value = exponential_step()
    value = [v + (450 * (t - 1e-6) if t > 1e-6 else 0.0) for t, v in zip(time, value)]
    with pytest.raises(MeasureError, match="still moving"):
        measure.check_record_end(time, value, 0.5, 0.98e-3, 0.5e-6)
    # the same drift downward fails as well
    value = [1.0 - v for v in value]
    with pytest.raises(MeasureError, match="still moving"):
        measure.check_record_end(time, value, 0.5, 0.98e-3, 0.5e-6)


def test_record_that_settles_off_the_operating_point_fails():
    time, value = exponential_step()
    measure.check_record_end(time, value, 0.5005, 0.98e-3, 0.5e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.check_record_end(time, value, 0.502, 0.98e-3, 0.5e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.check_record_end(time, value, 0.498, 0.98e-3, 0.5e-6)


def wrong_way_step(edge=0.1e-6, height=0.1, dt=0.1e-9):
    """1.0 V, then up by `height` over 1 ns, back through 1.0 V at 2 ns and on down to 0.5 V."""
    time, value = [], []
    for k in range(int(round(1e-6 / dt)) + 1):
        t = k * dt
        s = t - edge
        if s <= 0:
            v = 1.0
        elif s <= 1e-9:
            v = 1.0 + height * s / 1e-9
        else:
            v = max(0.5, 1.0 + height - height * (s - 1e-9) / 1e-9)
        time.append(t)
        value.append(v)
    return time, value


def test_glitch_of_a_triangle():
    time, value = wrong_way_step()
    peak, area = measure.glitch(time, value, 0.1e-6, 0.5)
    assert peak == pytest.approx(0.1, rel=1e-3)
    # a triangle 0.1 V high and 2 ns wide
    assert area == pytest.approx(100e-12, rel=1e-3)
    # the mirrored rising step has the same wrong-way glitch
    peak, area = measure.glitch(time, [2.0 - v for v in value], 0.1e-6, 1.5)
    assert peak == pytest.approx(0.1, rel=1e-3) and area == pytest.approx(100e-12, rel=1e-3)


def test_glitch_follows_the_step_direction():
    time, value = wrong_way_step()
    peak, area = measure.glitch(time, [2.0 - v for v in value], 0.1e-6, 0.5)
    assert peak == pytest.approx(0.5, rel=1e-3)
    peak, area = measure.glitch(*exponential_step(), 0.1e-6, 0.5)
    assert peak == 0.0 and area == 0.0


@pytest.mark.parametrize("first,second", [(0.1, 0.03), (0.03, 0.1)])
def test_glitch_takes_the_larger_of_two_bumps(first, second):
    points = [(0, 1.0), (0.1e-6, 1.0), (0.101e-6, 1.0 + first), (0.102e-6, 1.0), (0.2e-6, 0.9),
              (0.3e-6, 1.0), (0.301e-6, 1.0 + second), (0.302e-6, 1.0), (0.4e-6, 0.5), (1e-6, 0.5)]
    peak, area = measure.glitch([p[0] for p in points], [p[1] for p in points], 0.1e-6, 0.5)
    assert peak == pytest.approx(0.1, rel=1e-6)
    assert area == pytest.approx(1e-9 * (first + second), rel=1e-6)


def settle_record(folder, final="0.5\n"):
    time, value = exponential_step(edge=2e-6, stop=12e-6, dt=5e-9)
    (folder / "settle.dat").write_text("".join(f"{t} {v}\n" for t, v in zip(time, value) if t > 0))
    if final is not None:
        (folder / "settle_op.txt").write_text(final)


def test_settle_command_prints_time_and_glitch(tmp_path, capsys):
    settle_record(tmp_path)
    assert measure.main(["--dir", str(tmp_path), "settle", "--edge", "2e-6"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["t_settle_us"]) == pytest.approx(0.405, rel=0.03)
    assert float(figures["glitch_peak_lsb"]) == 0.0 and float(figures["glitch_area_pvs"]) == 0.0


@pytest.mark.parametrize("final", [None, "garbage\n", "0.503\n", "1.2\n"])
def test_settle_command_fails_without_a_good_operating_point(tmp_path, final):
    settle_record(tmp_path, final)
    assert measure.main(["--dir", str(tmp_path), "settle", "--edge", "2e-6"]) == 1


def test_settle_command_fails_on_a_garbled_record(tmp_path):
    settle_record(tmp_path)
    (tmp_path / "settle.dat").write_text("0 1.0\n1e-9 x\n")
    assert measure.main(["--dir", str(tmp_path), "settle", "--edge", "2e-6"]) == 1
    (tmp_path / "settle.dat").unlink()
    assert measure.main(["--dir", str(tmp_path), "settle", "--edge", "2e-6"]) == 1


# windows, start-up, compliance, codes

def test_window_mean_of_a_ramp():
    time = [0.0, 1.0, 2.0]
    assert measure.window_mean(time, [0.0, 2.0, 4.0], 0.5, 1.5) == pytest.approx(2.0)
    assert measure.window_mean(time, [0.0, 2.0, 4.0], 1.0, 2.0) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.window_mean(time, [0.0, 2.0, 4.0], 1.5, 3.0)


def test_startup_time_of_a_live_part():
    time = [k * 1e-7 for k in range(1001)]
    current = [10e-6 * (1 - math.exp(-t / 5e-6)) for t in time]
    t = measure.startup_time(time, current, live=current[-1])
    assert t == pytest.approx(5e-6 * math.log(100), rel=0.02)


def test_startup_counts_from_a_record_without_its_first_point():
    time = [1.25e-11] + [k * 1e-7 for k in range(1, 1001)]
    current = [10e-6 * (1 - math.exp(-t / 5e-6)) for t in time]
    t = measure.startup_time(time, current, live=current[-1])
    assert t == pytest.approx(5e-6 * math.log(100), rel=0.02)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.startup_time(time[100:], current[100:], live=current[-1])


def test_startup_fails_a_part_that_settles_at_the_replica_edge():
    time = [k * 1e-7 for k in range(1001)]
    current = [0.39e-6 * (1 - math.exp(-t / 1e-6)) for t in time]
    with pytest.raises(MeasureError, match="did not start"):
        measure.startup_time(time, current, live=10.0e-6)


def test_startup_fails_when_the_operating_point_is_dead_too():
    time = [k * 1e-7 for k in range(1001)]
    current = [0.39e-6] * len(time)
    with pytest.raises(MeasureError, match="not the live one"):
        measure.startup_time(time, current, live=0.39e-6)


def test_compliance_in_lsb():
    assert measure.compliance_lsb([10.00e-6, 10.01e-6, 10.005e-6], 39.2e-9) == pytest.approx(0.2551, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.compliance_lsb([1e-6], 39.2e-9)


def test_code_errors_against_the_endpoint_line():
    levels = {0: 0.0, 255: 255.0, 128: 128.5, 127: 126.0}
    errors = measure.code_errors(levels)
    assert errors[128] == pytest.approx(0.5) and errors[127] == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        measure.code_errors({0: 0.0, 128: 1.0})


# reading ngspice's wrdata

def test_read_wrdata(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text(" 0.0 1.0 0.0 5.0\n 1.0 2.0 1.0 6.0\n")
    scale, (a, b) = measure.read_wrdata(path, 2)
    assert scale == [0.0, 1.0] and a == [1.0, 2.0] and b == [5.0, 6.0]


@pytest.mark.parametrize("text", ["0.0 1.0\n1.0 x\n", "0.0 1.0 2.0\n1.0 2.0\n", "0.0 nan\n1.0 1.0\n",
                                  "0.0 1.0\n", "0 1 0 2\n1 1 2 2\n"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "data.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 2 if text.startswith("0 1 0") else 1)


def test_missing_file_fails_the_command(tmp_path, capsys):
    assert measure.main(["--dir", str(tmp_path), "linearity"]) == 1
    assert "missing" in capsys.readouterr().err


def test_linearity_command_prints_figures(tmp_path, capsys):
    rows = "".join(f"{k} {1e-9 * (k if k < 128 else k + 0.6)}\n" for k in range(256))
    (tmp_path / "linearity.dat").write_text(rows)
    assert measure.main(["--dir", str(tmp_path), "linearity"]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 0.596" in out and "inl_lsb = 0.298" in out


def write_raw(path, time, vectors, flags="real"):
    """A binary ngspice raw file of `vectors` {name: values} over `time`."""
    names = ["time"] + list(vectors)
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    values = []
    for k, t in enumerate(time):
        values += [t] + [vector[k] for vector in vectors.values()]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + struct.pack(f"<{len(values)}d", *values))


def write_startup(folder, time, current, bias, first=0.0, inner=None):
    """startup.dat with VBN, VBC, NGATE and VDD - PGATE all following `bias` after `first`, and
    startup_nodes.raw with a 1.8 V supply, `inner` as array nodes (one at 0.1 V by default) and a
    bias-block node 0.5 V above the supply, which the excursion must leave out."""
    rows = []
    for k, (t, i, v) in enumerate(zip(time, current, bias)):
        level = first if k == 0 else v
        rows.append(f"{t} {i}" + "".join(f" {t} {level}" for _ in range(4)) + "\n")
    (folder / "startup.dat").write_text("".join(rows))
    inner = inner or [[0.1] * len(time)]
    vectors = {"v(vdd_n)": [1.8] * len(time), "v(xdut.xbias.start)": [2.3] * len(time)}
    for k, node in enumerate(inner):
        vectors[f"v(xdut.xarray.net_{k})"] = node
    write_raw(folder / "startup_nodes.raw", time, vectors)


def test_startup_command_needs_the_live_current(tmp_path):
    write_startup(tmp_path, [0, 1e-6, 2e-6], [0, 1e-5, 1e-5], [0, 0.5, 0.5])
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    (tmp_path / "live.txt").write_text("garbage\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    (tmp_path / "live.txt").write_text("1e-05\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 0


# loop gain

def loop_record(poles, gain=1000.0, sign=1.0, decades=(1.0, 8.0), points=40):
    freq, gain_db, phase_deg = [], [], []
    steps = int((decades[1] - decades[0]) * points)
    for k in range(steps + 1):
        f = 10 ** (decades[0] + k / points)
        value = sign * gain
        for pole in poles:
            value /= complex(1, f / pole)
        freq.append(f)
        gain_db.append(20 * math.log10(abs(value)))
        phase_deg.append(math.degrees(math.atan2(value.imag, value.real)))
    # unwrap
    for k in range(1, len(phase_deg)):
        while phase_deg[k] - phase_deg[k - 1] > 180:
            phase_deg[k] -= 360
        while phase_deg[k] - phase_deg[k - 1] < -180:
            phase_deg[k] += 360
    return freq, gain_db, phase_deg


def test_one_pole_loop():
    margin, ugf, gain = measure.loop_figures(*loop_record([1e3]))
    assert margin == pytest.approx(90.06, abs=0.1)
    assert ugf == pytest.approx(1e6, rel=0.01)
    assert gain == pytest.approx(60.0, abs=0.01)


def test_second_pole_at_the_gain_bandwidth():
    # x^2 (1 + x^2) = 1 at the crossing: x = 0.786, margin 90 - atan(0.786) = 51.8 deg
    margin, ugf, _ = measure.loop_figures(*loop_record([1e3, 1e6]))
    assert margin == pytest.approx(51.83, abs=0.3)
    assert ugf == pytest.approx(0.786e6, rel=0.01)


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.loop_figures(*loop_record([1e3], sign=-1.0))


def test_loop_unstable_by_four_poles_gives_a_negative_margin():
    # four equal poles at 10^4.5 Hz, gain 1000: x = 5.534 at the crossing, phase -4 atan(5.534) = -319.0 deg
    margin, ugf, _ = measure.loop_figures(*loop_record([10**4.5] * 4))
    assert margin == pytest.approx(-139.0, abs=0.5)
    assert ugf == pytest.approx(5.534 * 10**4.5, rel=0.02)


def test_loop_whose_phase_leads_past_a_half_turn_fails():
    freq, gain_db, phase_deg = loop_record([1e3])
    leading = [-p for p in phase_deg]
    with pytest.raises(MeasureError, match="undecided"):
        measure.loop_figures(freq, gain_db, [p + 100 if f > 1e4 else p for f, p in zip(freq, leading)])


def recrossing_record(first_phase, second_phase):
    # 40 dB falling to -10 dB, back up to +6 dB and down to -20 dB, each crossing at its own phase
    freq = [1e3, 1e4, 1e5, 2e5, 1e6, 2e6]
    gain_db = [40.0, 10.0, -10.0, 6.0, -20.0, -30.0]
    phase_deg = [-10.0, first_phase, first_phase, second_phase, second_phase, -200.0]
    return freq, gain_db, phase_deg


def test_loop_judges_every_downward_crossing():
    # first crossing at 10^4.5 Hz with 100 deg, the second with 20 deg
    margin, ugf, _ = measure.loop_figures(*recrossing_record(-80.0, -160.0))
    assert margin == pytest.approx(20.0, abs=1e-6)
    assert ugf == pytest.approx(10**4.5, rel=1e-6)


def test_loop_keeps_the_first_crossing_when_it_is_the_worst():
    margin, ugf, _ = measure.loop_figures(*recrossing_record(-160.0, -80.0))
    assert margin == pytest.approx(20.0, abs=1e-6)
    assert ugf == pytest.approx(10**4.5, rel=1e-6)


def test_loop_that_ends_above_unity_fails():
    freq, gain_db, phase_deg = recrossing_record(-80.0, -160.0)
    with pytest.raises(MeasureError, match="ends above 1"):
        measure.loop_figures(freq[:4], gain_db[:4], phase_deg[:4])


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="never crosses"):
        measure.loop_figures(*loop_record([1e3], decades=(1.0, 4.0)))


def injection_records(poles, source=2e3, load=10e3):
    """Both injections of a loop whose driver has `source` and whose load has `load` ohms."""
    freq, gain_db, phase_deg = loop_record(poles)
    voltage, current = [], []
    for g, p in zip(gain_db, phase_deg):
        # the driver's open-circuit gain that gives this loop gain once loaded
        loop = 10 ** (g / 20) * cmath.exp(1j * math.radians(p))
        gain = loop * (source + load) / load
        voltage.append(gain + source / load)
        current.append((1 + gain) * load / source)
    return freq, voltage, current


def write_complex(path, freq, values):
    path.write_text("".join(f"{f} {v.real} {v.imag}\n" for f, v in zip(freq, values)))


def test_middlebrook_recovers_the_loaded_loop_gain():
    freq, voltage, current = injection_records([1e3, 1e6])
    gain_db, phase_deg = measure.middlebrook(voltage, current)
    margin, ugf, gain = measure.loop_figures(freq, gain_db, phase_deg)
    assert margin == pytest.approx(51.83, abs=0.3)
    assert ugf == pytest.approx(0.786e6, rel=0.01)
    assert gain == pytest.approx(60.0, abs=0.01)


def test_voltage_injection_alone_reads_high():
    # with a source impedance a fifth of the load, Tv = A + 0.2 overstates the loaded gain 1.2 times
    freq, voltage, current = injection_records([1e3])
    gain_db, _ = measure.middlebrook(voltage, current)
    assert 20 * math.log10(abs(voltage[0])) - gain_db[0] == pytest.approx(20 * math.log10(1.2), abs=0.01)


def test_middlebrook_refuses_unequal_records():
    with pytest.raises(MeasureError, match="different frequency points"):
        measure.middlebrook([1 + 0j, 2 + 0j], [1 + 0j])


def test_loop_command_picks_the_least_margin(tmp_path, capsys):
    for code, poles in (("0", [1e3, 1e6]), ("16", [1e3, 3e6])):
        freq, voltage, current = injection_records(poles)
        write_complex(tmp_path / f"loop_v_{code}.dat", freq, voltage)
        write_complex(tmp_path / f"loop_i_{code}.dat", freq, current)
    assert measure.main(["--dir", str(tmp_path), "loop", "--codes", "16,0"]) == 0
    out = capsys.readouterr().out
    assert "pm_deg = 51.9" in out and "pm_t16_deg = 72.4" in out
    assert measure.main(["--dir", str(tmp_path), "loop", "--codes", "0,31"]) == 1


def test_loop_command_refuses_a_garbled_record(tmp_path):
    freq, voltage, current = injection_records([1e3, 1e6])
    write_complex(tmp_path / "loop_v_0.dat", freq, voltage)
    (tmp_path / "loop_i_0.dat").write_text("1e3 0.5\n1e4 0.4\n")
    assert measure.main(["--dir", str(tmp_path), "loop", "--codes", "0"]) == 1

# whole-circuit function

def function_records(folder, errors, full_scale=9.9e-6, mid=10.05e-6):
    codes = [0, 255, 128, 127, 64, 63, 1, 170, 85]
    lsb = full_scale / 255
    rows = []
    for step in range(2901):
        t = step * 1e-8
        # each code edge starts at its boundary, so the sample on a boundary still holds the old code
        k = math.ceil(round((t - 2e-6) / 3e-6, 9)) - 1 if t > 2e-6 else -1
        code = 255 if k < 0 else codes[min(k, len(codes) - 1)]
        rows.append(f"{t:.6e} {(code + errors.get(code, 0.0)) * lsb:.9e}\n")
    (folder / "function.dat").write_text("".join(rows))
    (folder / "function_fs.dat").write_text("".join(f"{k * 1e-8:.6e} {mid:.9e}\n" for k in range(201)))


def function_figures(folder, capsys):
    arguments = ["--dir", str(folder), "function", "--codes", "0,255,128,127,64,63,1,170,85",
                 "--start", "2e-6", "--hold", "3e-6"]
    status = measure.main(arguments)
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_function_reads_the_mid_trim_full_scale_and_the_worst_code(tmp_path, capsys):
    function_records(tmp_path, {128: 0.6, 63: -0.3})
    status, figures = function_figures(tmp_path, capsys)
    assert status == 0
    assert float(figures["fs_ua"]) == pytest.approx(10.05, rel=1e-4)
    assert float(figures["err_lsb"]) == pytest.approx(0.6, abs=0.01)


def test_function_worst_code_in_the_other_order(tmp_path, capsys):
    function_records(tmp_path, {128: 0.3, 63: -0.6})
    status, figures = function_figures(tmp_path, capsys)
    assert status == 0
    assert float(figures["err_lsb"]) == pytest.approx(0.6, abs=0.01)


def test_function_needs_the_mid_trim_record(tmp_path, capsys):
    function_records(tmp_path, {})
    (tmp_path / "function_fs.dat").unlink()
    status, figures = function_figures(tmp_path, capsys)
    assert status == 1 and "fs_ua" not in figures


# linearity on the load line

def load_line_rows(currents, rload=50e3, vload=1.0):
    step = rload * 10e-6 / 255
    return "".join(f"{vload - k * step:.12g} {current:.12g}\n" for k, current in enumerate(currents))


def test_linearity_on_the_load_line(tmp_path, capsys):
    lsb = 10e-6 / 255
    currents = [lsb * (k if k < 128 else k + 0.6) * 0.998 for k in range(256)]
    (tmp_path / "linearity.dat").write_text(load_line_rows(currents))
    assert measure.main(["--dir", str(tmp_path), "linearity", "--rload", "50e3"]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 0.596" in out and "inl_lsb = 0.298" in out


def test_linearity_refuses_an_output_far_from_the_load_line(tmp_path, capsys):
    # 11 uA at code 255 would put the output at 0.45 V, 50 mV below the forced 0.5 V
    currents = [11e-6 * k / 255 for k in range(256)]
    (tmp_path / "linearity.dat").write_text(load_line_rows(currents))
    assert measure.main(["--dir", str(tmp_path), "linearity", "--rload", "50e3"]) == 1
    assert "off the load line" in capsys.readouterr().err


def test_linearity_refuses_a_sweep_off_the_code_grid(tmp_path):
    currents = [10e-6 * k / 255 for k in range(256)]
    (tmp_path / "linearity.dat").write_text(load_line_rows(currents, rload=25e3))
    assert measure.main(["--dir", str(tmp_path), "linearity", "--rload", "50e3"]) == 1


def test_load_line_offset_picks_the_worst_in_either_order():
    volts = [1.0, 0.9, 0.8]
    near = [0.0, 2.0e-6, 4.0e-6]
    assert measure.load_line_offset(volts, [0.0, 2.1e-6, 4.0e-6], 50e3, 1.0) == pytest.approx(5e-3)
    assert measure.load_line_offset(volts, [0.0, 2.0e-6, 3.9e-6], 50e3, 1.0) == pytest.approx(5e-3)
    assert measure.load_line_offset(volts, near, 50e3, 1.0) == pytest.approx(0.0, abs=1e-12)


def test_startup_command_times_the_output_and_vbn(tmp_path, capsys):
    # IOUT settles with tau = 5 us (23.0 us to 1%), VBN with tau = 2 us (9.2 us to 1%)
    time = [k * 1e-7 for k in range(1001)]
    current = [10e-6 * (1 - math.exp(-t / 5e-6)) for t in time]
    bias = [0.53 * (1 - math.exp(-t / 2e-6)) for t in time]
    # one unit node peaks 0.25 V above the 1.8 V supply, another 0.12 V below ground
    high = [1.8 + 0.25 * math.exp(-((t - 5e-6) / 1e-6) ** 2) for t in time]
    low = [-0.12 * math.exp(-((t - 8e-6) / 1e-6) ** 2) for t in time]
    write_startup(tmp_path, time, current, bias, inner=[high, low])
    (tmp_path / "live.txt").write_text(f"{10e-6 * (1 - math.exp(-1e-4 / 5e-6))}\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["t_start_us"]) == pytest.approx(23.03, rel=0.02)
    assert float(figures["t_vbn_us"]) == pytest.approx(9.21, rel=0.02)
    assert float(figures["excursion_mv"]) == pytest.approx(250, rel=1e-3)


def test_startup_command_refuses_a_record_without_vbn(tmp_path):
    (tmp_path / "startup.dat").write_text("0 0\n1e-6 1e-5\n2e-6 1e-5\n")
    (tmp_path / "live.txt").write_text("1e-05\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1


def test_startup_command_refuses_a_record_that_starts_biased(tmp_path):
    time = [k * 1e-7 for k in range(101)]
    write_startup(tmp_path, time, [10e-6] * len(time), [0.53] * len(time), first=0.53)
    (tmp_path / "live.txt").write_text("1e-05\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    write_startup(tmp_path, time, [10e-6] * len(time), [0.53] * len(time), first=0.0)
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 0


def test_startup_command_needs_the_inner_nodes(tmp_path):
    time = [k * 1e-7 for k in range(101)]
    write_startup(tmp_path, time, [10e-6] * len(time), [0.53] * len(time))
    (tmp_path / "live.txt").write_text("1e-05\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 0
    raw = tmp_path / "startup_nodes.raw"
    # the supply alone, no array node
    write_raw(raw, time, {"v(vdd_n)": [1.8] * len(time)})
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    # no supply
    write_raw(raw, time, {"v(xdut.xarray.net_0)": [0.1] * len(time)})
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    # a complex record, a cut record, a value that is not finite, no file
    write_raw(raw, time, {"v(vdd_n)": [1.8] * len(time), "v(xdut.xarray.net_0)": [0.1] * len(time)},
              flags="complex")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    write_raw(raw, time, {"v(vdd_n)": [1.8] * len(time), "v(xdut.xarray.net_0)": [0.1] * len(time)})
    raw.write_bytes(raw.read_bytes()[:-8])
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    write_raw(raw, time, {"v(vdd_n)": [1.8] * len(time), "v(xdut.xarray.net_0)": [math.nan] * len(time)})
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    raw.unlink()
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1


def test_raw_reader_known_answer(tmp_path):
    write_raw(tmp_path / "r.raw", [0.0, 1e-6, 2e-6], {"V(A)": [0.0, 0.5, 1.0], "v(x1.mid)": [1.0, 2.0, 3.0]})
    vectors = measure.read_raw(tmp_path / "r.raw")
    assert vectors == {"time": [0.0, 1e-6, 2e-6], "v(a)": [0.0, 0.5, 1.0], "v(x1.mid)": [1.0, 2.0, 3.0]}
    (tmp_path / "g.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasureError, match="not a binary raw"):
        measure.read_raw(tmp_path / "g.raw")


def test_check_from_zero_names_every_late_node():
    measure.check_from_zero({"VBN": 0.0, "VBC": -0.049, "NGATE": 0.049})
    with pytest.raises(MeasureError, match="VBC 760 mV"):
        measure.check_from_zero({"VBN": 0.0, "VBC": 0.76})
    with pytest.raises(MeasureError, match="VBN 530 mV, VBC 760 mV"):
        measure.check_from_zero({"VBN": 0.53, "VBC": 0.76})
    with pytest.raises(MeasureError, match="VDD - PGATE"):
        measure.check_from_zero({"VBN": 0.0, "VDD - PGATE": 0.06})
    with pytest.raises(MeasureError):
        measure.check_from_zero({})


def test_excursion_takes_the_worst_side_and_node_in_either_order():
    supply = [0.0, 1.0, 1.62, 1.62]
    above = [0.0, 0.2, 4.9, 0.2]
    below = [0.0, -0.3, 0.1, 0.1]
    inside = [0.0, 0.5, 1.6, 0.15]
    assert measure.excursion(supply, [above, below]) == pytest.approx(3.28)
    assert measure.excursion(supply, [below, above]) == pytest.approx(3.28)
    assert measure.excursion(supply, [below, inside]) == pytest.approx(0.3)
    assert measure.excursion(supply, [inside, below]) == pytest.approx(0.3)
    assert measure.excursion(supply, [inside]) == 0.0
    with pytest.raises(MeasureError):
        measure.excursion(supply, [])
    with pytest.raises(MeasureError):
        measure.excursion(supply, [[0.0, 0.1]])


# trim sweep

def geometric_currents(step=1.0125, centre=10e-6):
    return [centre * step ** (code - 16) for code in range(32)]


def test_trim_steps_of_the_geometric_table():
    steps, low, high = measure.trim_steps(geometric_currents())
    assert max(steps) == pytest.approx(1.25, abs=1e-9) and min(steps) == pytest.approx(1.25, abs=1e-9)
    assert low == pytest.approx(-18.025, abs=0.01)
    assert high == pytest.approx(20.483, abs=0.01)


def test_trim_sweep_command_finds_the_widest_and_a_reversed_step(tmp_path, capsys):
    currents = geometric_currents()
    currents[20] *= 1.01
    (tmp_path / "trim_sweep.txt").write_text(" ".join(f"{c:.9g}" for c in currents) + "\n")
    assert measure.main(["--dir", str(tmp_path), "trim_sweep"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["trim_step_max_pct"]) == pytest.approx(2.26, abs=0.01)
    assert float(figures["trim_step_min_pct"]) == pytest.approx(0.24, abs=0.01)


@pytest.mark.parametrize("text", ["", "1e-5 2e-5\n", "1e-5 x " * 16, " ".join(["1e-5"] * 31 + ["0"])])
def test_trim_sweep_command_refuses_bad_records(tmp_path, text):
    (tmp_path / "trim_sweep.txt").write_text(text)
    assert measure.main(["--dir", str(tmp_path), "trim_sweep"]) == 1


# the benches' production trim against the tester's rule

def write_trim(path, chosen, readings):
    path.write_text(" ".join([str(chosen)] + [f"{code} {current:.5E}" for code, current in readings]) + "\n")
    return path


def test_trim_replay_agrees_with_the_deck(tmp_path):
    # 9.0 uA at code 16 points at code 24 (8.5 steps of 1.25%); 24 reads 9.95 uA, 25 reads 10.07 uA
    path = write_trim(tmp_path / "trim.txt", 24, [(16, 9.0e-6), (24, 9.95e-6), (25, 10.07e-6)])
    assert measure.check_trim(*measure.read_trim(path)) == 24


def test_trim_replay_refuses_another_code(tmp_path):
    path = write_trim(tmp_path / "trim.txt", 25, [(16, 9.0e-6), (24, 9.95e-6), (25, 10.07e-6)])
    with pytest.raises(MeasureError, match="deck chose trim code 25"):
        measure.check_trim(*measure.read_trim(path))


def test_trim_replay_from_the_centre_takes_its_full_count(tmp_path):
    # 10.02 uA at code 16 keeps code 16 as the first pick; both steps down improve, the third
    # reading is the last of four measurements
    readings = [(16, 10.02e-6), (15, 10.01e-6), (14, 10.005e-6), (13, 9.99e-6)]
    path = write_trim(tmp_path / "trim.txt", 14, readings)
    assert measure.check_trim(*measure.read_trim(path)) == 14
    with pytest.raises(MeasureError, match="did not"):
        measure.check_trim(14, dict(readings[:3]))


def test_trim_replay_refuses_an_extra_reading(tmp_path):
    path = write_trim(tmp_path / "trim.txt", 24, [(16, 9.0e-6), (24, 9.95e-6), (25, 10.07e-6), (23, 9.8e-6)])
    with pytest.raises(MeasureError, match="measured trim codes"):
        measure.check_trim(*measure.read_trim(path))


def test_trim_replay_refuses_an_implausible_reading(tmp_path):
    # 4.9 uA at code 16 would send the deck to code 31 with a 41% error; the tester stops
    path = write_trim(tmp_path / "trim.txt", 31, [(16, 4.9e-6), (31, 5.9e-6)])
    with pytest.raises(MeasureError, match="refuses"):
        measure.check_trim(*measure.read_trim(path))


@pytest.mark.parametrize("text", ["", "24\n", "24 16\n", "24 16 x\n", "24 16 9e-6 16 9e-6\n"])
def test_trim_record_garbled(tmp_path, text):
    (tmp_path / "trim.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_trim(tmp_path / "trim.txt")


def test_trimmed_flag_needs_the_record(tmp_path, capsys):
    assert measure.main(["--dir", str(tmp_path), "--trimmed", "trim"]) == 1
    write_trim(tmp_path / "trim.txt", 24, [(16, 9.0e-6), (24, 9.95e-6), (25, 10.07e-6)])
    assert measure.main(["--dir", str(tmp_path), "--trimmed", "trim"]) == 0
    assert "trim_code_checked = 24" in capsys.readouterr().out
    assert measure.main(["--dir", str(tmp_path), "trim"]) == 1


# real records cut from a run (tests/cases/*/SOURCE names the run)

CASES = Path(__file__).resolve().parent / "cases"


def test_settle_command_on_a_real_record(capsys):
    assert measure.main(["--dir", str(CASES / "settle_tt"), "settle", "--edge", "2e-6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["t_settle_us"]) == pytest.approx(1.59948, rel=1e-5)
    assert float(figures["glitch_peak_lsb"]) == pytest.approx(0.0962968, rel=1e-5)
    assert float(figures["glitch_area_pvs"]) == pytest.approx(0.102554, rel=1e-5)


def test_startup_figures_of_a_real_record():
    time, (current, bias, cascode, ngate, pgate_drop) = measure.read_wrdata(
        CASES / "startup_tt" / "startup.dat", 5)
    measure.check_from_zero({"VBN": bias[0], "VBC": cascode[0], "NGATE": ngate[0],
                             "VDD - PGATE": pgate_drop[0]})
    live = measure._read_figure(CASES / "startup_tt" / "live.txt")
    assert measure.startup_time(time, current, live) * 1e6 == pytest.approx(23.8284, rel=1e-5)
    vbn = measure.settling_time(time, bias, measure.record_start(time, 0.0), 0.01 * bias[-1])
    assert vbn * 1e6 == pytest.approx(15.4297, rel=1e-5)
