import numpy as np
import pytest

from howlevelagc import blocks, dynamics, model
from howlevelagc.spicerun import SimulationError


def straight_loop(cap=20e-12, rise=0.5e-6, fall=0.5e-6, noise_rms=0.0):
    """A loop with round numbers: 40 dB/V, a detector of gain 2, 1 uS clipped at 0.5 uA."""
    delta = np.linspace(-2, 2, 401)
    return model.Loop(
        law_vctl=np.array([0.0, 2.0]), law_db=np.array([-20.0, 60.0]),
        linear_mv=np.array([100.0, 10000.0]), output_mv=np.array([100.0, 10000.0]),
        det_mv=np.array([50.0, 2000.0]), det_v=np.array([0.1, 4.0]),
        tau_attack=1e-6, tau_decay=1e-6,
        int_delta=delta, int_current=-np.clip(delta * 1e-6, -0.5e-6, 0.5e-6),
        int_rise_above=rise, int_fall_above=fall, int_rise_below=rise, int_fall_below=fall,
        int_conductance=0.0, vctl_hold=1.0, cap=cap,
        clamp_vctl=np.array([-0.1, 0.0, 2.0, 2.1]), clamp_current=np.array([-10e-6, 0.0, 0.0, 10e-6]),
        vctl_min=0.0, vctl_max=2.0, vref=0.4, noise_rms=noise_rms, noise_band=20e6)


# clamp

def test_clamp_holds_vctl_at_its_end_against_the_whole_slew_current():
    loop = straight_loop()
    # silence: vdet 0.4 V below vref sources 0.4 uA into a clamp of 100 uS past 2 V
    _, ctl, _ = model.run(loop, np.zeros(20000), 10e-9, 1.9, 0.0)
    assert ctl.max() == pytest.approx(2.004, abs=2e-4)
    _, ctl, _ = model.run(loop, np.full(20000, 10.0), 10e-9, 0.1, 0.4)
    assert ctl.min() == pytest.approx(-0.005, abs=5e-4)


def test_clamp_leakage_inside_the_range_moves_the_settled_output():
    # 0.1 uA taken at the operating point needs vdet 0.1 V below vref, so the output falls by a quarter
    leaky = straight_loop()._replace(clamp_vctl=np.array([0.0, 2.0]), clamp_current=np.array([1e-7, 1e-7]))
    out, _, _ = model.run(leaky, np.full(40000, 5e-3), 10e-9, 1.0, 0.4)
    assert out[-1] == pytest.approx(0.15, rel=2e-3)


# time-domain run

def test_run_settles_where_the_detector_meets_vref():
    loop = straight_loop()
    out, ctl, det = model.run(loop, np.full(20000, 5e-3), 10e-9, 1.0, 0.4)
    assert out[-1] == pytest.approx(0.2, rel=1e-3)
    assert det[-1] == pytest.approx(0.4, rel=1e-3)
    # 40 dB at 40 dB/V from -20 dB at 0 V
    assert ctl[-1] == pytest.approx(np.log10(0.2 / 5e-3) * 20 / 40 + 0.5, abs=1e-3)


def test_settling_follows_the_capacitor():
    times = []
    for cap in (20e-12, 40e-12):
        params = straight_loop(cap=cap)
        _, _, settle, final = dynamics.settling(params, 5e-3, 50e-3)
        assert final == pytest.approx(0.2, rel=0.01)
        times.append(settle)
    assert 1.6 < times[1] / times[0] < 2.4


def test_steps_up_and_down_move_vctl_the_right_way():
    params = straight_loop()
    lead = int(dynamics.LEAD_US * 1e-6 / dynamics.DT)
    for first, second, sign in ((5e-3, 50e-3, -1), (5e-3, 0.5e-3, 1)):
        vctl, vdet = dynamics.settled_state(params, first)
        inputs = np.where(np.arange(lead + 5000) < lead, first, second)
        _, ctl, _ = model.run(params, inputs, dynamics.DT, vctl, vdet)
        assert np.sign(ctl[-1] - ctl[lead - 1]) == sign


def test_integrator_times_by_side_and_direction():
    loop = straight_loop()._replace(int_rise_above=1.0, int_fall_above=2.0, int_rise_below=3.0,
                                    int_fall_below=4.0)
    # vdet above vref sinks current: negative
    assert model._integrator_tau(loop, -2e-7, -1e-7) == 1.0
    assert model._integrator_tau(loop, -1e-7, -2e-7) == 2.0
    assert model._integrator_tau(loop, 2e-7, 1e-7) == 3.0
    assert model._integrator_tau(loop, 1e-7, 2e-7) == 4.0
    # a current on one side while the target has crossed to the other falls first
    assert model._integrator_tau(loop, 2e-7, -1e-7) == 2.0
    assert model._integrator_tau(loop, -2e-7, 1e-7) == 4.0


def test_noise_record_has_the_asked_rms_and_repeats_with_its_seed():
    loop = straight_loop(noise_rms=1e-4)
    first = model.noise_record(loop, 200000, 1e-9, 3)
    again = model.noise_record(loop, 200000, 1e-9, 3)
    assert np.array_equal(first, again)
    assert np.sqrt(np.mean(first.real ** 2)) == pytest.approx(1e-4, rel=0.1)
    assert not np.any(model.noise_record(loop, 100, 1e-9, None))


# block figures

def test_time_constant_of_an_exponential():
    time = np.arange(0, 40e-6, 10e-9)
    start, tau = 10e-6, 2e-6
    rising = np.where(time < start, 0.1, 0.1 + 0.5 * (1 - np.exp(-(time - start) / tau)))
    assert blocks._time_constant(time, rising, 10, 30) == pytest.approx(tau, rel=0.02)
    falling = 0.6 - rising
    assert blocks._time_constant(time, falling, 10, 30) == pytest.approx(tau, rel=0.02)


def test_time_constant_of_a_flat_record_fails():
    time = np.arange(0, 40e-6, 10e-9)
    with pytest.raises(SimulationError, match="no change"):
        blocks._time_constant(time, np.full(len(time), 0.4), 10, 30)


def test_zero_crossing_interpolates_and_needs_a_crossing():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert blocks._zero_crossing(x, np.array([3.0, 1.0, -1.0, -3.0])) == pytest.approx(1.5)
    assert blocks._zero_crossing(x, np.array([-3.0, -1.0, 1.0, 3.0])) == pytest.approx(1.5)
    with pytest.raises(SimulationError, match="never reaches zero"):
        blocks._zero_crossing(x, np.array([3.0, 2.0, 1.0, 0.5]))


# acquisition after silence

def test_burst_slews_from_the_top_and_scales_with_the_capacitor():
    times = []
    for cap in (20e-12, 40e-12):
        time, out, settle, final = dynamics.burst(straight_loop(cap=cap))
        assert time[0] == pytest.approx(dynamics.DT)
        assert final == pytest.approx(0.2, rel=0.01)
        # the top of the range gives 60 dB, so the burst starts far above 200 mV
        assert out[0] > 10 * final
        times.append(settle)
    assert 1.6 < times[1] / times[0] < 2.4


def test_burst_that_never_regulates_fails():
    # 0.05 uA of slew cannot bring vctl down in the record
    delta = np.linspace(-2, 2, 401)
    slow = straight_loop()._replace(int_current=-np.clip(delta * 1e-6, -0.05e-6, 0.05e-6), cap=400e-12)
    with pytest.raises(ValueError):
        dynamics.burst(slow)


def test_clamp_leakage_is_read_5_db_of_law_inside_each_end():
    # 40 dB/V, so 5 dB lies 0.125 V inside each end; the clamp pulls inward on both sides
    vctl = np.array([0.0, 0.125, 1.875, 2.0])
    loop = straight_loop()._replace(clamp_vctl=vctl, clamp_current=np.array([-4e-9, -2e-9, 3e-9, 6e-9]))
    (top, top_current), (bottom, bottom_current) = dynamics.clamp_leakage(loop)
    assert top == pytest.approx(1.875, abs=1e-3)
    assert bottom == pytest.approx(0.125, abs=1e-3)
    assert top_current == pytest.approx(3e-9, rel=1e-2)
    assert bottom_current == pytest.approx(2e-9, rel=1e-2)
