"""Known answer for the noise measurement."""

import math

import pytest

from spice import run_deck

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def test_kt_over_c_parts(tmp_path):
    print("5 pF on the held node and 4 pF on the sampled node, each behind 1 kohm")
    figures = run_deck(tmp_path, """noise measurement on known RC networks
vamp_vinp amp_source 0 dc 0 ac 0
ramp amp_source amp_held 1k
camp amp_held 0 5p
vsample_vinp sample_source 0 dc 0 ac 1
rsample sample_source sample_error 1k
csample sample_error 0 4p
.include $ROOT/benches/noise_measure.control
.end
""")
    amplifier = math.sqrt(BOLTZMANN * KELVIN / 5e-12) / 2 * 1e3
    sampling = math.sqrt(BOLTZMANN * KELVIN / 4e-12) * 1e3
    print(f"expected {amplifier:.5f} mV and {sampling:.5f} mV")
    assert figures["amplifier_noise_mv"] == pytest.approx(amplifier, rel=5e-3)
    assert figures["sampling_noise_mv"] == pytest.approx(sampling, rel=5e-3)
    assert figures["noise_mv"] == pytest.approx(math.hypot(amplifier, sampling), rel=5e-3)
