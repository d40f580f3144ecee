"""Known answers for the power-up and wake-up settling measurements."""

import pytest

from mazstage.powerup import main, read_record, settled_us, wake_code_errors, wakeup_us
from mazstage.tables import TableError

RAMP_END = 10e-6
PERIODS = 147
PD_RISE = 12.173e-6
PD_FALL = 12.623e-6
VCM = 0.9


def table(cm=lambda time: VCM, residue_error=lambda time: 0.0, offset=0.0, code=lambda time, vin: None,
          parameters=("ramp_end", "vcm_level", "vdd_level", "pd_rise", "pd_fall"), columns=None, values=None):
    """Samples file text for a stage alternating 0 and 0.6 V, with the given faults in time.

    In power-down both outputs sit at VDD and the code reads D = 0.
    """
    values = values or {"ramp_end": RAMP_END, "vcm_level": VCM, "vdd_level": 1.8, "pd_rise": PD_RISE,
                        "pd_fall": PD_FALL}
    lines = [f"{name} = {values[name]:.6e}" for name in parameters]
    names = columns or ["read_time", "vin_sample", "vres_sample", "cm_sample", "d1_sample", "d0_sample"]
    lines.append("Index   " + "   ".join(names))
    for index in range(PERIODS):
        time = index * 100e-9 + 95.5e-9
        vin = 0.6 if index % 2 else 0.0
        ideal = 0.2 if vin else 0.0
        bits = code(time, vin) or ((1.8, 0.0) if vin else (0.0, 1.8))
        row = {"read_time": time, "vin_sample": vin, "vres_sample": ideal + offset + residue_error(time) * (vin > 0),
               "cm_sample": cm(time), "d1_sample": bits[0], "d0_sample": bits[1]}
        if PD_RISE < time < PD_FALL:
            row.update(vres_sample=0.0, cm_sample=1.8, d1_sample=0.0, d0_sample=1.8)
        lines.append(f"{index}\t" + "\t".join(f"{row[name]:.9e}" for name in names))
    return "\n".join(lines) + "\n"


def settled(tmp_path, text):
    path = tmp_path / "powerup_samples.txt"
    path.write_text(text)
    return settled_us(read_record(path))


def test_common_mode_sets_the_time(tmp_path):
    print("output common mode 50 mV off until 11.2 us")
    figure = settled(tmp_path, table(cm=lambda time: VCM + (0.05 if time < 11.2e-6 else 0.001)))
    assert figure == pytest.approx(1.2955, abs=1e-3)


@pytest.mark.parametrize("cm_until, residue_until, expected", [(10.5e-6, 11.6e-6, 1.6955), (11.6e-6, 10.5e-6, 1.6955)])
def test_later_of_the_two_conditions(tmp_path, cm_until, residue_until, expected):
    print(f"common mode off until {cm_until * 1e6} us, residue off until {residue_until * 1e6} us")
    text = table(cm=lambda time: VCM - (0.03 if time < cm_until else 0.0),
                 residue_error=lambda time: 3e-3 if time < residue_until else 0.0)
    assert settled(tmp_path, text) == pytest.approx(expected, abs=1e-3)


def test_residue_just_inside_and_outside_the_tolerance(tmp_path):
    print("known level 1.4 mV off: settled; 1.6 mV off: never")
    assert settled(tmp_path, table(residue_error=lambda time: 1.4e-3)) == pytest.approx(0.0955, abs=1e-3)
    assert settled(tmp_path, table(residue_error=lambda time: 1.6e-3)) == pytest.approx(2.0955, abs=1e-3)


def test_offset_is_removed_and_sign_is_kept(tmp_path):
    print("10 mV offset on every level settles; the known level with the wrong sign does not")
    assert settled(tmp_path, table(offset=10e-3)) == pytest.approx(0.0955, abs=1e-3)
    assert settled(tmp_path, table(residue_error=lambda time: -0.4)) == pytest.approx(2.0955, abs=1e-3)


def test_stage_that_never_settles_reads_the_run_length(tmp_path):
    print("common mode off to the end of the run")
    figure = settled(tmp_path, table(cm=lambda time: VCM + 0.1 * (time > 12e-6)))
    assert figure == pytest.approx(2.0955, abs=1e-3)


def test_wrong_decision_is_not_settled(tmp_path):
    print("known level decides D = 0 until 11 us")
    text = table(code=lambda time, vin: (0.0, 1.8) if time < 11e-6 else None)
    assert settled(tmp_path, text) == pytest.approx(1.0955, abs=1e-3)


@pytest.mark.parametrize("parameters, columns", [
    (("vcm_level", "vdd_level", "pd_rise", "pd_fall"), None),
    (("ramp_end", "vcm_level", "vdd_level", "pd_rise"), None),
    (("ramp_end", "vcm_level", "vdd_level", "pd_rise", "pd_fall"), ["read_time", "vin_sample", "vres_sample", "d1_sample", "d0_sample"]),
])
def test_missing_input_fails(tmp_path, parameters, columns):
    print(f"parameters {parameters}, columns {columns}")
    path = tmp_path / "powerup_samples.txt"
    path.write_text(table(parameters=parameters, columns=columns))
    with pytest.raises(TableError):
        read_record(path)


def test_garbled_and_absent_files_fail(tmp_path):
    print("a garbled row, then no file")
    path = tmp_path / "powerup_samples.txt"
    path.write_text(table().replace("\t6.000000000e-01", "\tsix", 1))
    assert main([str(path)]) == 1
    assert main([str(tmp_path / "absent.txt")]) == 1


def wake(tmp_path, text):
    path = tmp_path / "powerup_samples.txt"
    path.write_text(text)
    record = read_record(path)
    return wakeup_us(record), wake_code_errors(record)


def test_power_down_pulse_is_outside_both_windows(tmp_path):
    print("outputs at VDD and D = 0 during power-down only: both times are the first read, no code error")
    assert settled(tmp_path, table()) == pytest.approx(0.0955, abs=1e-3)
    figure, errors = wake(tmp_path, table())
    assert figure == pytest.approx(12.6955 - 12.623, abs=1e-3)
    assert errors == 0


def test_wakeup_counts_from_the_fall_of_pd(tmp_path):
    print("output common mode 40 mV off until 13.7 us")
    figure, errors = wake(tmp_path, table(cm=lambda time: VCM - (0.04 if time < 13.7e-6 else 0.0)))
    assert figure == pytest.approx(13.7955 - 12.623, abs=1e-3)
    assert errors == 0


def test_stage_that_never_wakes_reads_the_run_length(tmp_path):
    print("known level 3 mV off after power-down to the end of the run")
    figure, _ = wake(tmp_path, table(residue_error=lambda time: 3e-3 if time > PD_FALL else 0.0))
    assert figure == pytest.approx(14.6955 - 12.623, abs=1e-3)


def test_first_conversion_after_pd_reads_zero_and_later_codes_count(tmp_path):
    print("D = 0 at the first conversion after pd falls is expected; a stale code at the next is an error")
    first = 12.6955e-6
    second = 12.7955e-6
    reset_code = table(code=lambda time, vin: (0.0, 1.8) if abs(time - first) < 1e-9 else None)
    assert wake(tmp_path, reset_code)[1] == 0
    stale = table(code=lambda time, vin: (0.0, 1.8) if abs(time - second) < 1e-9 else None)
    assert wake(tmp_path, stale)[1] == 1


def test_power_down_before_the_ramp_ends_fails(tmp_path):
    print("pd rising before the ramp's end")
    values = {"ramp_end": RAMP_END, "vcm_level": VCM, "vdd_level": 1.8, "pd_rise": 9e-6, "pd_fall": PD_FALL}
    path = tmp_path / "powerup_samples.txt"
    path.write_text(table(values=values))
    with pytest.raises(TableError):
        read_record(path)
