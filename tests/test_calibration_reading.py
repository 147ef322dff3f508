import numpy as np
import pytest

from quedal import bench

VDD = 1.2


def waveform(path, code=0b01011, done_at=1.4e-6, release=0.7e-6, current=13e-3, stop=1.6e-6):
    time = np.arange(0, stop, 0.5e-9)
    clock = np.where(((time - 5e-9) % 10e-9) < 5e-9, VDD, 0.0) * (time >= 5e-9)
    reset = np.where(time >= release, VDD, 0.0)
    done = np.where(time >= done_at, VDD, 0.0)
    bits = [np.full_like(time, VDD if (code >> (4 - n)) & 1 else 0.0) for n in range(5)]
    source = np.full_like(time, VDD)
    supply = source - current * bench.SUPPLY_PIN_OHM
    columns = [time, clock, reset, done, *bits, source, supply]
    np.savetxt(path, np.column_stack(columns), header="time columns", comments=" ")
    return path


def test_reads_code_cycles_and_power(tmp_path):
    result = bench.read_calibration(waveform(tmp_path / "a.txt"), VDD)
    assert result.code == 0b01011
    assert result.done == 1
    # rising clock edges at 5 ns + 10 ns * n, counted after 0.7 us up to 1.4 us
    assert result.cycles == 70
    assert result.power_mw == pytest.approx(13e-3 * VDD * 1e3, rel=1e-6)


def test_other_code_and_earlier_done(tmp_path):
    result = bench.read_calibration(waveform(tmp_path / "b.txt", code=0b10000, done_at=1.1e-6), VDD)
    assert (result.code, result.cycles) == (16, 40)


def test_no_done_is_not_a_pass(tmp_path):
    result = bench.read_calibration(waveform(tmp_path / "c.txt", done_at=9.0), VDD)
    assert result.done == 0
    assert result.cycles > 64


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "d.txt"
    path.write_text(" time v(clk)\n 0 1 2\n 1 2\n")
    with pytest.raises((RuntimeError, ValueError)):
        bench.read_calibration(path, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(OSError):
        bench.read_calibration(tmp_path / "absent.txt", VDD)
