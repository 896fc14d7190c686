"""The noise figure from the derived noise-cancellation model against the schematic's .noise."""

import math

import pytest


def model_nf(study, freq):
    return 10 * math.log10(study[freq]["factor"])


def test_model_agrees_with_noise_at_100_mhz(lna_runs):
    study = lna_runs[("study", "tt")]
    simulated = lna_runs[("sim", "tt", 100e6)]["nf_db"]
    derived = model_nf(study, 100e6)
    print(f"tt, 100 MHz: {derived:.3f} dB from the model, {simulated:.3f} dB from .noise")
    assert abs(derived - simulated) <= 1.0


def test_model_agrees_with_ac_at_882_mhz(lna_runs):
    # the same model's gain and input admittance, against the schematic's ac at the upper band edge
    study = lna_runs[("study", "tt")][882e6]
    simulated = lna_runs[("sim", "tt", 882e6)]
    admittance = 1 / study["zin"]
    print(f"tt, 882 MHz: gain {20 * math.log10(abs(study['gain'])):.2f} dB against {simulated['gain_db']:.2f} dB, "
          f"conductance {admittance.real * 1e3:.3f} mS against {simulated['conductance'] * 1e3:.3f} mS")
    assert 20 * math.log10(abs(study["gain"])) == pytest.approx(simulated["gain_db"], abs=1.0)
    assert admittance.real == pytest.approx(simulated["conductance"], rel=0.1)
    assert admittance.imag / (2 * math.pi * 882e6) == pytest.approx(simulated["capacitance"], rel=0.1)


def test_shares_add_up_to_the_noise_factor(lna_runs):
    study = lna_runs[("study", "tt")][100e6]
    assert 1 + sum(study["shares"].values()) == pytest.approx(study["factor"], rel=1e-9)


def test_band_edges_at_every_corner_as_figures(lna_runs):
    # reported, not judged: the model leaves out the bias circuits' noise and the common-mode loop
    for corner in ("tt", "ss", "ff"):
        for freq in (54e6, 882e6):
            derived = model_nf(lna_runs[("study", corner)], freq)
            simulated = lna_runs[("sim", corner, freq)]["nf_db"]
            print(f"{corner}, {freq / 1e6:g} MHz: {derived:.3f} dB from the model, {simulated:.3f} dB from .noise, "
                  f"difference {derived - simulated:+.3f} dB")
