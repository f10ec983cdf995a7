import math

import pytest

from dibtank import fit, model

# A tank of 1 nH and 1.5915 pF a side resonates at 3.989 GHz
KNOWN_L = 1e-9
KNOWN_C = 1.5915e-12
KNOWN_F = 1 / (2 * math.pi * math.sqrt(KNOWN_L * KNOWN_C))


def known_params():
    return model.Params(
        l_tank=KNOWN_L, c_fixed=1.32e-12, c_bit=[49e-15, 98e-15, 198e-15, 404e-15],
        var_low0=0.6e-15, var_low15=36e-15, var_high0=139e-15, var_high15=301e-15, t_start=30e-9,
    )


def measured_from(params):
    return {point: model.frequency(params, *point) for point in fit.FIT_POINTS}


def test_tank_capacitance_inverts_a_known_tank():
    assert fit.tank_capacitance(KNOWN_F, KNOWN_L) == pytest.approx(KNOWN_C, rel=1e-3)
    assert KNOWN_F == pytest.approx(3.989e9, rel=1e-3)


def test_fit_recovers_every_parameter():
    truth = known_params()
    fitted = fit.fit(measured_from(truth), l_tank=KNOWN_L)
    assert fitted.c_fixed == pytest.approx(truth.c_fixed, rel=1e-6)
    assert fitted.c_bit == pytest.approx(truth.c_bit, rel=1e-6)
    for name in ("var_low0", "var_low15", "var_high0", "var_high15"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-4, abs=1e-19)


def test_fit_is_exact_at_its_points_and_predicts_code_7():
    truth = known_params()
    measured = measured_from(truth)
    fitted = fit.fit(measured)
    assert max(abs(value) for value in fit.residuals_ppm(fitted, measured).values()) < 1
    assert model.frequency(fitted, 7, 0.9) == pytest.approx(model.frequency(truth, 7, 0.9), rel=1e-6)


def test_swapped_bits_move_the_fit():
    # Bits 0 and 3 swapped in the measurement must come out swapped, not averaged
    truth = known_params()
    swapped = model.Params(**{**truth.as_dict(), "c_bit": truth.c_bit[::-1]})
    fitted = fit.fit(measured_from(swapped))
    assert fitted.c_bit[0] == pytest.approx(truth.c_bit[3], rel=1e-6)
    assert fitted.c_bit[3] == pytest.approx(truth.c_bit[0], rel=1e-6)


def test_flat_varactor_stays_monotone():
    # A varactor that rises by a hair from 0.9 toward 0.5 V is held flat, not made to fall
    truth = known_params()
    measured = measured_from(truth)
    measured[(0, 0.5)] = measured[(0, 0.9)] * (1 - 2e-5)
    fitted = fit.fit(measured)
    assert fitted.var_low0 == 0.0
    assert model.frequency(fitted, 0, 0.5) >= model.frequency(fitted, 0, 0.9)


def test_missing_point_fails():
    measured = measured_from(known_params())
    del measured[(4, 0.9)]
    with pytest.raises(fit.FitError, match="code 4 at 0.9 V"):
        fit.fit(measured)


@pytest.mark.parametrize("bad", [float("nan"), -3.9e9, 0.0, "3.9e9", None])
def test_garbled_frequency_fails(bad):
    measured = measured_from(known_params())
    measured[(8, 0.9)] = bad
    with pytest.raises(fit.FitError, match="code 8"):
        fit.fit(measured)


def test_tuning_voltage_lands_on_the_target():
    params = known_params()
    f_target = 0.5 * (model.frequency(params, 8, 0.5) + model.frequency(params, 8, 1.3))
    vtune = model.tuning_voltage(params, 8, f_target)
    assert 0.5 < vtune < 1.3
    assert model.frequency(params, 8, vtune) == pytest.approx(f_target, rel=1e-9)
    assert model.tuning_voltage(params, 8, model.frequency(params, 8, 0.5) * 1.01) is None
