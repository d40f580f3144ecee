"""Known answers for the power-up settling measurement."""

import pytest

from mazstage.powerup import main, read_record, settled_us
from mazstage.tables import TableError

RAMP_END = 10e-6
PERIODS = 140
VCM = 0.9


def table(cm=lambda time: VCM, residue_error=lambda time: 0.0, offset=0.0, code=lambda time, vin: None,
          parameters=("ramp_end", "vcm_level", "vdd_level"), columns=None):
    """Samples file text for a stage alternating 0 and 0.6 V, with the given faults in time."""
    values = {"ramp_end": RAMP_END, "vcm_level": VCM, "vdd_level": 1.8}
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


@pytest.mark.parametrize("cm_until, residue_until, expected", [(10.5e-6, 12.0e-6, 2.0955), (12.0e-6, 10.5e-6, 2.0955)])
def test_later_of_the_two_conditions(tmp_path, cm_until, residue_until, expected):
    print(f"common mode off until {cm_until * 1e6} us, residue off until {residue_until * 1e6} us")
    text = table(cm=lambda time: VCM - (0.03 if time < cm_until else 0.0),
                 residue_error=lambda time: 3e-3 if time < residue_until else 0.0)
    assert settled(tmp_path, text) == pytest.approx(expected, abs=1e-3)


def test_residue_just_inside_and_outside_the_tolerance(tmp_path):
    print("known level 1.4 mV off: settled; 1.6 mV off: never")
    assert settled(tmp_path, table(residue_error=lambda time: 1.4e-3)) == 0
    assert settled(tmp_path, table(residue_error=lambda time: 1.6e-3)) == pytest.approx(3.9955, abs=1e-3)


def test_offset_is_removed_and_sign_is_kept(tmp_path):
    print("10 mV offset on every level settles; the known level with the wrong sign does not")
    assert settled(tmp_path, table(offset=10e-3)) == 0
    assert settled(tmp_path, table(residue_error=lambda time: -0.4)) == pytest.approx(3.9955, abs=1e-3)


def test_stage_that_never_settles_reads_the_run_length(tmp_path):
    print("common mode off to the end of the run")
    figure = settled(tmp_path, table(cm=lambda time: VCM + 0.1 * (time > 12e-6)))
    assert figure == pytest.approx(3.9955, abs=1e-3)


def test_wrong_decision_is_not_settled(tmp_path):
    print("known level decides D = 0 until 11 us")
    text = table(code=lambda time, vin: (0.0, 1.8) if time < 11e-6 else None)
    assert settled(tmp_path, text) == pytest.approx(1.0955, abs=1e-3)


@pytest.mark.parametrize("parameters, columns", [
    (("vcm_level", "vdd_level"), None),
    (("ramp_end", "vcm_level", "vdd_level"), ["read_time", "vin_sample", "vres_sample", "d1_sample", "d0_sample"]),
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
