"""Figures of the dibtank benches from the raw files in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dibtank import measure, raw  # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))
VAON = float(os.environ.get("SIGNOFF_VAON", os.environ.get("SIGNOFF_VDD", "1.8")))
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
FDIV_PERIODS = 16
COIL_SCALE = float(os.environ.get("SIGNOFF_COIL_SCALE", "1"))  # the tank cell's, when a row sets it
STARTED_V = 0.1  # a running tank swings near 1 V, and the start-up kick leaves about 1 mV


def emit(name, value):
    print(f"{name} = {value:.6g}")


def load(name):
    return raw.read(RUN / name)


def tank(wave):
    return wave["time"], wave["v(tp)"] - wave["v(tn)"]


def fdiv_frequency(wave, t_start):
    """Tank frequency from the last FDIV_PERIODS periods of fdiv after t_start."""
    t = wave["time"]
    edges = measure.crossings(t, wave["v(fdiv)"], VAON / 2, "rise")
    edges = edges[edges > t_start]
    if len(edges) < FDIV_PERIODS + 1:
        raise measure.MeasureError(f"only {len(edges)} fdiv edges after {t_start * 1e9:.1f} ns")
    edges = edges[-(FDIV_PERIODS + 1):]
    return 16 * FDIV_PERIODS / (edges[-1] - edges[0]), edges[0], edges[-1]


# BENCHES

def chain():
    wave = load("chain.raw")
    f_count, t_first, t_last = fdiv_frequency(wave, 30e-9)
    t, v = tank(wave)
    f_tank = measure.frequency(t, v, 0.0, t_first, t_last)
    t_enable = measure.crossings(t, wave["v(en)"], VAON / 2, "rise")[0]
    emit("f_vco_ghz", f_count / 1e9)
    emit("f_tank_ghz", f_tank / 1e9)
    emit("divide_ratio", f_tank / (f_count / 16))
    emit("swing_v", measure.peak_swing(t, v, t_first, t_last))
    emit("t_settle_ns", measure.settle_time(t, v, t_enable, min_final=STARTED_V) * 1e9)


def presc():
    wave = load("presc.raw")
    f_count, t_first, t_last = fdiv_frequency(wave, 0.0)
    t, v = tank(wave)
    f_drive = measure.frequency(t, v, 0.0, t_first, t_last)
    divider = wave["v(d2p)"] - wave["v(d2n)"]
    emit("f_in_ghz", f_drive / 1e9)
    emit("divide_ratio", f_drive / (f_count / 16))
    emit("div_swing_v", measure.peak_swing(t, divider, t_first, t_last))
    emit("div_offset_mv", measure.average(t, divider, t_first, t_last) * 1e3)


def span():
    wave = load("span.raw")
    f_count, _, _ = fdiv_frequency(wave, 15e-9)
    emit("f_ghz", f_count / 1e9)


def point():
    wave = load("point.raw")
    t, v = tank(wave)
    emit("f_ghz", measure.point_frequency(t, v) / 1e9)


def startup():
    wave = load("startup.raw")
    t, v = tank(wave)
    t_enable = measure.crossings(t, wave["v(en)"], VAON / 2, "rise")[0]
    emit("t_settle_ns", measure.settle_time(t, v, t_enable, min_final=STARTED_V) * 1e9)
    emit("growth_ns", measure.growth_time(t, v, t_enable, min_final=STARTED_V) * 1e9)


def buffer_start(t, wave, t_enable, t_stop):
    """Time from t_enable until every later cycle of both buffers reaches within 10% of each rail."""
    window = (t >= t_enable) & (t <= t_stop)
    tw, rw = t[window], wave["v(xdut.vdd_presc)"][window]
    worst = 0.0
    for node in ("v(xdut.bp)", "v(xdut.bn)"):
        vw = wave[node][window]
        edges = measure.crossings(tw, vw, VDD / 2, "rise")
        if len(edges) < 8:
            raise measure.MeasureError(f"{node} has only {len(edges)} edges after the enable edge")
        good = []
        for start, stop in zip(edges[:-1], edges[1:]):
            cycle = (tw >= start) & (tw < stop)
            high = rw[cycle].max()
            good.append(vw[cycle].max() >= 0.9 * high and vw[cycle].min() <= 0.1 * high)
        good = np.array(good)
        if not good[-4:].all():
            raise measure.MeasureError(f"{node} does not reach both rails by the end of the run")
        bad = np.nonzero(~good)[0]
        first = 0 if len(bad) == 0 else bad[-1] + 1
        worst = max(worst, edges[first] - t_enable)
    return worst


def wake(supply=False):
    """Each figure on its own, so that a tank that fails to restart still leaves the isolation's figures."""
    wave = load("wake.raw")
    t, v = tank(wave)
    en = wave["v(en)"]
    t_fall = measure.crossings(t, en, VAON / 2, "fall")[-1]
    t_enable = measure.crossings(t, en, VAON / 2, "rise")[-1]
    after = t >= t_enable
    failed = []

    def figure(name, compute):
        try:
            emit(name, compute())
        except measure.MeasureError as error:
            failed.append(f"{name}: {error}")

    figure("t_settle_ns", lambda: measure.settle_time(t[after], v[after], t_enable, min_final=STARTED_V) * 1e9)
    figure("growth_ns", lambda: measure.growth_time(t[after], v[after], t_enable, min_final=STARTED_V) * 1e9)
    figure("t_buffer_ns", lambda: buffer_start(t, wave, t_enable, t[-1]) * 1e9)

    asleep = (t >= t_fall + 0.5e-9) & (t <= t_enable)
    emit("out_sleep_v", wave["v(fdiv)"][asleep].max())

    # The isolation releases only after the prescaler has run, so its figures need the tank too.
    released = measure.crossings(t, wave["v(xdut.xiso.sleep)"], VAON / 2, "fall")
    released = released[released > t_enable]
    fdiv_edges = measure.crossings(t, wave["v(fdiv)"], VAON / 2, "rise")
    later = fdiv_edges[fdiv_edges > t_enable]
    if len(released) == 0:
        failed.append("t_release_ns, fdiv_edges_early, presc_edges_early: the isolation never releases after the enable edge")
    else:
        t_release = released[0]
        emit("t_release_ns", (t_release - t_enable) * 1e9)
        presc_edges = measure.crossings(t, wave["v(xdut.d16)"], VDD / 2, "rise")
        emit("fdiv_edges_early", int(((fdiv_edges > t_enable) & (fdiv_edges < t_release)).sum()))
        emit("presc_edges_early", int(((presc_edges > t_enable) & (presc_edges < t_release)).sum()))
    if len(later) == 0:
        failed.append("t_fdiv_ns: fdiv has no edge after the enable edge")
    else:
        emit("t_fdiv_ns", (later[0] - t_enable) * 1e9)

    # The macro's own current from vaon, over whole fdiv periods from 30 ns after the wake, and over
    # the sleep's last 30 ns. That window stops 0.5 ns short of the enable edge, whose input buffers
    # in the isolation block start to switch before en reaches half of vaon.
    if supply:
        aon = -wave["i(vaon)"]
        settled = later[later > t_enable + 30e-9]
        if len(settled) < 3:
            failed.append(f"i_vaon_run_ua: only {len(settled)} fdiv rises from 30 ns after the enable edge")
        else:
            emit("i_vaon_run_ua", measure.average(t, aon, settled[0], settled[-1]) * 1e6)
        emit("i_vaon_sleep_ua", measure.average(t, aon, t_enable - 30.5e-9, t_enable - 0.5e-9) * 1e6)

    # The missing figures fail their rows.
    for message in failed:
        print(f"post wake: {message}", file=sys.stderr)


def swing_figures(wave, prefix):
    t, v = tank(wave)
    emit(f"{prefix}v", measure.peak_swing(t, v, 20e-9, 30e-9))
    tail = (wave["v(xdut.xtank.mp)"] + wave["v(xdut.xtank.mn)"]) / (2.45 * COIL_SCALE)
    emit(f"{prefix}core_ma", measure.average(t, tail, 20e-9, 30e-9) * 1e3)


def swing():
    for code in (0, 15):
        swing_figures(load(f"swing{code}.raw"), f"code{code}_")


def swing_one():
    swing_figures(load("swing.raw"), "swing_")


def power():
    wave = load("power.raw")
    t, v = tank(wave)
    f = measure.frequency(t, v, 0.0, 25e-9, 40e-9)
    emit("f_ghz", f / 1e9)
    if abs(f / 3.9e9 - 1) > 0.01:
        print(f"post power: {f / 1e9:.4f} GHz is not within 1% of 3.9 GHz, so no power is given",
              file=sys.stderr)
        return
    current = -measure.average(t, wave["i(vdd)"], 25e-9, 40e-9)
    emit("p_active_mw", current * VDD * 1e3)


def sleep():
    wave = load("sleep.raw")
    current = -measure.average(wave["time"], wave["i(vdd)"], 100e-9, 200e-9)
    emit("i_sleep_ua", current * 1e6)
    current = -measure.average(wave["time"], wave["i(vaon)"], 100e-9, 200e-9)
    emit("i_vaon_sleep_ua", current * 1e6)


def pushing():
    f, supply = {}, {}
    for side in ("low", "high"):
        wave = load(f"pushing_{side}.raw")
        t, v = tank(wave)
        f[side] = measure.frequency(t, v, 0.0, 15e-9, 30e-9)
        supply[side] = measure.average(t, wave["v(vdd)"], 15e-9, 30e-9)
    emit("f_ghz", (f["low"] + f["high"]) / 2e9)
    emit("mhz_per_v", abs(f["high"] - f["low"]) / (supply["high"] - supply["low"]) / 1e6)


def stress():
    """Peak device voltages over the band corners, and at the code 8 lock point on its own."""
    names = ("switch_vgd_v", "varactor_oxide_v", "pair_vgs_v", "pair_vgd_v", "pair_vds_v")
    worst = dict.fromkeys(names, 0.0)
    for case in ("0_0.5", "0_1.3", "15_0.5", "15_1.3", "8_1.1"):
        wave = load(f"stress_{case}.raw")
        tp, tn, source = wave["v(tp)"], wave["v(tn)"], wave["v(xdut.xcore.cs)"]
        # Only bit 0's unit keeps its schematic net names in the extraction. Every off unit is
        # drawn alike, and bit 0 is off at every case but code 15, where no switch is off.
        switch = max(np.abs(wave[f"v(xdut.xcore.{plate}__nfet_01v8_{terminal})"] - wave["v(code0)"]).max()
                     for plate in ("dp0_0", "dn0_0") for terminal in ("d1", "s2"))
        oxide = max(np.abs(tp - wave["v(vtune)"]).max(), np.abs(tn - wave["v(vtune)"]).max())
        peaks = dict(zip(names, (switch, oxide, np.abs(source - tn).max(), np.abs(tp - tn).max(),
                                 np.abs(source - tp).max())))
        for name, value in peaks.items():
            worst[name] = max(worst[name], value)
        if case == "8_1.1":
            for name, value in peaks.items():
                emit(f"lock_{name}", value)
    for name, value in worst.items():
        emit(name, value)


# The kit's junction model passes a few nA a plate at -0.3 V and 1 to 10 uA at -0.5 V.
CONDUCTS_V = (-0.3, -0.5)
COUNT_HZ = 10e6
FINE_HZ = 1e6
SETTLED_WINDOW = 5e-9


def bank_settling():
    """Each bit turning off in turn. The drains of the bit are judged from the code step to the next
    step, and the tank's frequency cycle by cycle against its mean over the last 5 ns before it."""
    wave = load("bank_settling.raw")
    t, v = tank(wave)
    steps = []
    for bit in (3, 2, 1, 0):
        falls = measure.crossings(t, wave[f"v(c{bit}_in)"], VAON / 2, "fall")
        if len(falls) != 1:
            raise measure.MeasureError(f"code bit {bit} falls {len(falls)} times, once expected")
        steps.append((bit, falls[0]))
    ends = [step for _, step in steps[1:]] + [t[-1]]

    f_before = measure.frequency(t, v, 0.0, steps[0][1] - SETTLED_WINDOW, steps[0][1], min_periods=8)
    for (bit, t_step), t_end in zip(steps, ends):
        drains = load(f"bank_bit{bit}.raw")
        time = drains["time"]
        names = [name for name in drains if name != "time"]
        if not names:
            raise measure.MeasureError(f"bank_bit{bit}.raw holds no drain")
        window = (time >= t_step) & (time <= t_end)
        emit(f"bit{bit}_drain_min_v", measure.worst([drains[name][window].min() for name in names], "min")[1])
        for level in CONDUCTS_V:
            spells = [measure.time_below(time, drains[name], level, t_step, t_end) for name in names]
            tag = f"{-level:.1f}".replace(".", "v")
            emit(f"bit{bit}_under_{tag}_ns", measure.worst([span for span, _ in spells], "max")[1] * 1e9)
            emit(f"bit{bit}_under_{tag}_sum_ns", measure.worst([total for _, total in spells], "max")[1] * 1e9)

        # Bit inverter within 10 % of vaon
        bias = wave[f"v(xdut.xcore.bias{bit})"]
        emit(f"bit{bit}_bias_ns", measure.time_below(t, bias, 0.9 * VAON, t_step, t_end)[0] * 1e9)

        count, f_after = measure.frequency_settle_time(t, v, t_step, t_end, COUNT_HZ, SETTLED_WINDOW)
        fine, _ = measure.frequency_settle_time(t, v, t_step, t_end, FINE_HZ, SETTLED_WINDOW)
        half = SETTLED_WINDOW / 2
        drift = (measure.frequency(t, v, 0.0, t_end - half, t_end, min_periods=8)
                 - measure.frequency(t, v, 0.0, t_end - 2 * half, t_end - half, min_periods=8))
        emit(f"bit{bit}_settle_10mhz_ns", count * 1e9)
        emit(f"bit{bit}_settle_1mhz_ns", fine * 1e9)
        emit(f"bit{bit}_f_ghz", f_after / 1e9)
        emit(f"bit{bit}_step_mhz", (f_after - f_before) / 1e6)
        emit(f"bit{bit}_final_drift_mhz", drift / 1e6)
        f_before = f_after


def noise():
    boltzmann_t = 1.380649e-23 * (273.15 + float(os.environ.get("SIGNOFF_TEMP", "27")))
    t, v = tank(load("noise_tran.raw"))
    f0 = measure.frequency(t, v, 0.0, 15e-9, 30e-9)
    amplitude = measure.peak_swing(t, v, 15e-9, 30e-9)

    passive = load("noise_tank.raw")
    z = np.abs(passive["v(tp)"] - passive["v(tn)"])
    freq = passive["frequency"].real
    peak = int(np.argmax(z))
    r_parallel = z[peak]
    half = z >= r_parallel / np.sqrt(2)
    band = freq[half]
    q_loaded = freq[peak] / (band.max() - band.min())

    gain = load("noise_gain.raw")
    z_running = np.abs(gain["v(tp)"] - gain["v(tn)"])
    out = load("noise_out.raw")["onoise_spectrum"].real
    factor = np.median(out ** 2 / (z_running ** 2 * 4 * boltzmann_t / r_parallel))

    power_signal = amplitude ** 2 / (2 * r_parallel)
    offset = 1e6
    pn = 10 * np.log10(2 * factor * boltzmann_t / power_signal * (f0 / (2 * q_loaded * offset)) ** 2)
    emit("f_ghz", f0 / 1e9)
    emit("q_loaded", q_loaded)
    emit("noise_factor", factor)
    emit("pn_1mhz_dbc", pn)


# The step is at 6 ns, and the charge is compared over whole tank cycles from 20 to 32 ns, or over
# 0.25 ns slices while asleep.
VTUNE_WINDOW = (20e-9, 32e-9)


def vtune_load():
    for state, prefix in (("1", ""), ("0", "sleep_")):
        for tuning in ("0.5", "0.9", "1.3"):
            name = tuning.replace(".", "v")
            runs = {}
            for size in ("10m", "0"):
                wave = load(f"vtune_load_{state}_{tuning}_{size}.raw")
                t, v = tank(wave)
                if state == "1":
                    edges = measure.crossings(t, v, 0.0, "rise")
                else:
                    edges = VTUNE_WINDOW[0] + 0.25e-9 * np.arange(48)
                runs[size] = (t, -wave["i(vstep)"], wave["v(vtune_pin)"], edges)
            emit(f"cin_{prefix}{name}_pf", measure.step_capacitance(runs["10m"], runs["0"], *VTUNE_WINDOW) * 1e12)

            # The run without the step: its operating point, before the tank starts, gives the DC
            # current, and its mean charge once running the charge that the start drew. The
            # extraction holds no n-well junction and the kit's pfet_01v8 no gate current, so the
            # DC current is only what the models leave.
            t, current, _, edges = runs["0"]
            emit(f"i_dc_{prefix}{name}_na", current[0] * 1e9)
            if state == "1":
                cycles = edges[(edges >= VTUNE_WINDOW[0]) & (edges <= VTUNE_WINDOW[1])]
                emit(f"q_start_{name}_fc", measure.cycle_charge(t, current, cycles).mean() * 1e15)
                mean = measure.cycle_means(t, current, cycles)
                square = measure.cycle_means(t, current ** 2, cycles)
                emit(f"ripple_{name}_ma", np.sqrt(np.mean(square - mean ** 2)) * 1e3)
                emit(f"f_{name}_ghz", (len(cycles) - 1) / (cycles[-1] - cycles[0]) / 1e9)


BENCHES = {"chain": chain, "presc": presc, "span": span, "point": point, "startup": startup,
           "wake": lambda: wake(supply=True), "wake_short": wake, "swing": swing, "swing_one": swing_one,
           "power": power, "sleep": sleep, "pushing": pushing, "stress": stress, "noise": noise,
           "bank_settling": bank_settling, "vtune_load": vtune_load}


def main():
    name = sys.argv[1]
    try:
        BENCHES[name]()
    except (measure.MeasureError, raw.RawFileError) as error:
        print(f"post {name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
