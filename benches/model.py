#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   Loop model over the reference range at one corner
# ---------------------------------------------------------------------------

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fits  # noqa: E402
import loopmeas  # noqa: E402
import looptf  # noqa: E402
import modelsim  # noqa: E402
from spicerun import BenchError, Runner  # noqa: E402

# ------------------------------------------------------------------ settings

REFERENCES      = np.linspace(150e6, 156.25e6, 32)
RUN_STOP        = 18e-6           # past the 15 us limit and the held cycles after it
HELD            = modelsim.HELD_CYCLES
SETTLED         = 200             # a run ends after 1.3 us held in lock and inside the lock window
ICP_CODE        = 2               # the loop is designed at trim code 2, the reset value
BW_LIMITS       = (2e6, 4e6)
BW_FLOOR        = 2.2e6           # the loop budget's floor over corners
PEAKING_CEILING = 0.7
NETWORK_SPACING = 0.1             # Vctrl between measured networks along a lock band
FM_PROBE        = 1.6e6           # the FM transfer is printed here at the lock point of least bandwidth
NOISE_CORNERS   = ("ss", "ss_cold")  # the jitter rows' corners, and never any other
NOISE_REFERENCE = 153.125e6


# ------------------------------------------------------------------ model runs

def run_all(params, folder, vvp):
    """One model run from reset for each reference frequency, two at a time."""
    def one(index):
        return modelsim.run(params, REFERENCES[index], RUN_STOP, folder, vvp=vvp, name=f"fref_{index:02d}",
                            settled=SETTLED)
    with ThreadPoolExecutor(fits.WORKERS) as pool:
        return list(pool.map(one, range(REFERENCES.size)))


def lock_point(trace, params, index, folder):
    """Band, Vctrl, lock time and Vctrl margin of one run; a DILFD that left its range is fatal."""
    log = (folder / f"fref_{index:02d}.log").read_text()
    if trace.dil_errors or np.any(trace.dil_leaves) or "DILFD out of lock" in log:
        raise BenchError(f"the model's DILFD left its locking range at {REFERENCES[index] / 1e6:.3f} MHz")
    bands = trace.band[-HELD:]
    if np.any(bands != bands[-1]):
        raise BenchError(f"the band moves in the last {HELD} cycles at {REFERENCES[index] / 1e6:.3f} MHz")
    return {
        "fref_hz": float(REFERENCES[index]),
        "band": int(bands[-1]),
        "vctrl_v": float(np.mean(trace.vctrl[-HELD:])),
        "lock_s": modelsim.lock_time(trace),
        "rest_offset_s": float(np.mean(trace.errors_s[-HELD:])),
        "margin_v": modelsim.vctrl_margin(trace, params),
    }


def model_points(fit, folder):
    """Runs the model over the reference range. A band that a run visits with no tank run at
    vdd/2, or that holds a lock point with no tank runs along Vctrl, is measured and every run
    repeated."""
    vvp = modelsim.compile(folder)
    for attempt in range(2):
        traces = run_all(fit.params, folder, vvp)
        points = [lock_point(trace, fit.params, index, folder) for index, trace in enumerate(traces)]
        visited = set().union(*(set(np.unique(trace.band).tolist()) for trace in traces))
        unvisited = sorted(visited - set(fit.tried_bands()))
        missing = sorted({point["band"] for point in points} - set(fit.complete))
        if not missing and not unvisited:
            return points, traces
        if attempt:
            raise BenchError(f"bands {sorted(set(missing) | set(unvisited))} are visited but still unmeasured")
        print(f"bands {unvisited} were visited and lock bands {missing} held lock points without a plan; "
              f"measuring them and running the model again")
        add_bands(fit, missing, unvisited)
    raise BenchError("unreachable")


def add_bands(fit, codes, tried=()):
    """Measures further bands along Vctrl (codes) or at vdd/2 (tried), and rebuilds the tables
    and the parameter set."""
    pool, middle = fits.Pool(), fits.GRID_POINTS // 2
    runs, known = fits.TankJobs(pool, fit.runner, fit.volts), set(fit.tried_bands())
    for code in sorted(set(codes) | set(tried)):
        indices = ([] if code in known else [middle]) + (list(fits.CANDIDATE_POINTS) if code in codes else [])
        runs.submit(code, [(index, None) for index in indices])
    free = {(code, middle): pool.submit(fits.dilfd_free, fit.runner, code, fit.volts[middle]) for code in codes}
    fit.measured.update(runs.measured())
    fit.departure = max(fit.departure, runs.departure())
    fit.ratios.update({key: 2 * job.result() / fit.measured[key] for key, job in free.items()})
    fit.predicted = fits.predicted_mids({code: fit.measured[code, middle] for code in fit.tried_bands()})
    fit.vco, fit.complete = fits.vco_rows(fit.volts, fit.measured, fit.central, fit.predicted)
    fit.dilfd = fits.dilfd_rows(fit.volts, fit.vco, fit.ratios, fit.central)
    fit.params = fits.parameters(fit)


# ------------------------------------------------------------------ loop figures

def lock_networks(fit, points):
    """The network at each lock point, measured at most NETWORK_SPACING apart across the lock
    points of each band (at both ends included) and linear in Vctrl between."""
    places = []
    for band in sorted({point["band"] for point in points}):
        volts = [point["vctrl_v"] for point in points if point["band"] == band]
        count = int(np.ceil((max(volts) - min(volts)) / NETWORK_SPACING)) + 1
        places += [(band, float(control)) for control in np.linspace(min(volts), max(volts), count)]
    measured = fit.network_at(places, "network_lock")
    found = []
    for point in points:
        along = [(control, network) for (band, control), network in zip(places, measured) if band == point["band"]]
        upper = next((k for k, (control, _) in enumerate(along) if control >= point["vctrl_v"]), len(along) - 1)
        lower = max(upper - 1, 0)
        (v0, a), (v1, b) = along[lower], along[upper]
        t = 0.0 if v1 == v0 else (point["vctrl_v"] - v0) / (v1 - v0)

        def blend(x, y):
            return (1 - t) * x + t * y
        found.append(looptf.Network(a.freqs, blend(a.y(a.freqs), b.y(b.freqs)), blend(a.vco, b.vco),
                                    blend(a.dilfd, b.dilfd), blend(a.fm, b.fm)))
    return found


def kvco_ends(fit, points):
    """The lock points of least and highest Kvco, each with the detector and pump gain measured
    on its own Vctrl node, centred at the rest of the run at vdd/2. Both gains join fit.moving."""
    def kvco(point):
        return fit.kvco(point["band"], point["vctrl_v"])

    ends = [min(points, key=kvco), max(points, key=kvco)]
    found = fits.networks(fit.runner, fit.supply, [(point["band"], point["vctrl_v"]) for point in ends],
                          "network_gain")
    centre = fit.moving[0]["rest"]
    with ThreadPoolExecutor(fits.WORKERS) as pool:
        jobs = [pool.submit(fits.moving_gain, fit.runner, fit.supply, point["vctrl_v"], fit.gain_delays, network,
                            centre, name)
                for point, network, name in zip(ends, found, ("moving_least", "moving_top"))]
        gains = [job.result() for job in jobs]
    fit.moving += gains
    return list(zip(ends, gains))


def loop_figures(fit, points):
    """Bandwidth and peaking at each lock point, with the network measured there and the
    detector and pump gain at its Vctrl."""
    r_ohm, c1 = fit.params["r_ohm"], fit.params["c1_f"]
    for point, network in zip(points, lock_networks(fit, points)):
        icp = fits.gain_at(fit.moving, point["vctrl_v"])
        kvco = fit.kvco(point["band"], point["vctrl_v"])
        bw, peaking = looptf.bandwidth_peaking(icp, r_ohm, c1, network, kvco, fits.RATIO)
        tuning_node = looptf.Network(network.freqs, network.y(network.freqs), network.vco, network.dilfd)
        bw_node, peaking_node = looptf.bandwidth_peaking(icp, r_ohm, c1, tuning_node, kvco, fits.RATIO)
        point.update(network=network, kvco_hz_per_v=kvco, bw_hz=bw, peaking_db=peaking,
                     bw_node_hz=bw_node, peaking_node_db=peaking_node,
                     icp_a=icp, r_ohm=r_ohm, c1_f=c1, icp_code=ICP_CODE)
    return points


def rise_needed(points, floor=BW_FLOOR):
    """Factor on Icp*R (as Icp, R held) that lifts the lowest bandwidth to floor, and the worst
    peaking over every lock point at that factor."""
    worst = min(points, key=lambda point: point["bw_hz"])
    if worst["bw_hz"] >= floor:
        return 1.0, max(point["peaking_db"] for point in points)
    low, high = 1.0, 4.0
    for _ in range(40):
        factor = 0.5 * (low + high)
        bw, _ = looptf.bandwidth_peaking(worst["icp_a"] * factor, worst["r_ohm"], worst["c1_f"],
                                         worst["network"], worst["kvco_hz_per_v"], fits.RATIO)
        low, high = (factor, high) if bw < floor else (low, factor)
    peaking = max(looptf.bandwidth_peaking(point["icp_a"] * high, point["r_ohm"], point["c1_f"], point["network"],
                                           point["kvco_hz_per_v"], fits.RATIO)[1] for point in points)
    return high, peaking


# ------------------------------------------------------------------ bench

def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        supply = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff") from None
    folder = Path(folder)
    runner = Runner(folder, header, netlist, Path(__file__).resolve().parent.parent)

    # block runs
    fit = fits.measure_corner(runner, supply)
    fits_cpu = fits.cpu_seconds()
    print_fits(fit)

    # model over the reference range
    points, _ = model_points(fit, folder / "model")
    model_cpu = fits.cpu_seconds() - fits_cpu

    # detector and pump gain at the Kvco ends, then the loop at every lock point
    (least, least_gain), (top, top_gain) = kvco_ends(fit, points)
    gain_cpu = fits.cpu_seconds() - fits_cpu - model_cpu
    points = loop_figures(fit, points)
    network_cpu = fits.cpu_seconds() - fits_cpu - model_cpu - gain_cpu
    for point in points:
        print(f"fref {point['fref_hz'] / 1e6:8.3f} MHz: band {point['band']}, lock at {point['vctrl_v']:.4f} V, "
              f"local Kvco {point['kvco_hz_per_v'] / 1e6:6.1f} MHz/V, bandwidth {point['bw_hz'] / 1e6:.3f} MHz, "
              f"peaking {point['peaking_db']:.3f} dB, lock time {point['lock_s'] * 1e6:.2f} us, "
              f"margin {point['margin_v'] * 1e3:.0f} mV"
              + ("" if fit.measured_band(point["band"]) else ", band tuning not measured along Vctrl"))

    # figures
    bw_low = min(point["bw_hz"] for point in points)
    bw_high = max(point["bw_hz"] for point in points)
    worst_bw = bw_low if bw_low - BW_LIMITS[0] <= BW_LIMITS[1] - bw_high else bw_high
    factor, peaking_after = rise_needed(points)
    kvcos = [point["kvco_hz_per_v"] for point in points]
    print(f"bw_min_mhz = {bw_low / 1e6:.4f}")
    print(f"bw_max_mhz = {bw_high / 1e6:.4f}")
    print(f"bw_mhz = {worst_bw / 1e6:.4f}")
    print(f"peaking_db = {max(point['peaking_db'] for point in points):.4f}")
    print(f"lock_time_us = {max(point['lock_s'] for point in points) * 1e6:.3f}")
    print(f"vctrl_margin_mv = {min(point['margin_v'] for point in points) * 1e3:.1f}")
    print(f"bw_min_tuning_node_mhz = {min(point['bw_node_hz'] for point in points) / 1e6:.4f}")
    print(f"peaking_tuning_node_db = {max(point['peaking_node_db'] for point in points):.4f}")
    fm_figures(fit, min(points, key=lambda point: point["bw_hz"]))
    print(f"kvco_lock_min_mhz_per_v = {min(kvcos) / 1e6:.2f}")
    print(f"kvco_lock_max_mhz_per_v = {max(kvcos) / 1e6:.2f}")
    print(f"icp_r_rise_for_2p2mhz_pct = {100 * (factor - 1):.2f}")
    print(f"peaking_after_rise_db = {peaking_after:.4f}")
    for point in points:
        if point["bw_hz"] < BW_FLOOR or point["peaking_db"] > PEAKING_CEILING:
            print(f"fref {point['fref_hz'] / 1e6:.3f} MHz is outside the loop budget's corner window "
                  f"(bandwidth at least {BW_FLOOR / 1e6:.1f} MHz, peaking at most {PEAKING_CEILING} dB)")
    kvco_end("least_kvco", fit, least, least_gain)
    kvco_end("top_kvco", fit, top, top_gain)
    print(f"references = {len(points)}")
    print(f"cpu_fits_s = {fits_cpu:.1f}")
    print(f"cpu_model_s = {model_cpu:.1f}")
    print(f"cpu_kvco_ends_s = {gain_cpu:.1f}")
    print(f"cpu_lock_networks_s = {network_cpu:.1f}")
    print(f"cpu_moving_gain_s = {runner.cpu['moving']:.1f}")

    # noise budget at the slow corners
    if corner in NOISE_CORNERS:
        noise_budget(runner, fit, points, corner)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_python_s = {own.ru_utime + own.ru_stime:.1f}")
    print(f"cpu_total_s = {fits.cpu_seconds():.1f}")


def noise_budget(runner, fit, points, corner):
    """Jitter estimate at the lock point of the middle reference frequency."""
    try:
        import noise
    except ImportError as error:
        raise BenchError(f"the noise budget is not available ({error}), so no jitter can be given") from None
    point = min(points, key=lambda item: abs(item["fref_hz"] - NOISE_REFERENCE))
    result = noise.budget(runner, fit.params, point)
    if not np.isfinite(result.get("jitter_ps", np.nan)):
        raise BenchError("the noise budget gave no jitter")
    print(f"noise budget at {point['fref_hz'] / 1e6:.3f} MHz, band {point['band']}, {point['vctrl_v']:.4f} V; "
          f"the jitter is an estimate")
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    for line in noise.figure_lines(result):
        print(line)
    noise.write_result(runner.folder / f"phase_noise_{corner}.json", result,
                       f"model bench at {corner}, VCO schematic, DILFD extracted layout")


def kvco_end(prefix, fit, point, gain):
    """Bandwidth and peaking at a lock point with the detector and pump gain measured at that
    point's own Vctrl and resting phase."""
    bw, peaking = looptf.bandwidth_peaking(gain["gain"], point["r_ohm"], point["c1_f"], point["network"],
                                           point["kvco_hz_per_v"], fits.RATIO)
    print(f"{prefix}_fref_mhz = {point['fref_hz'] / 1e6:.3f}")
    print(f"{prefix}_band = {point['band']}")
    print(f"{prefix}_vctrl_v = {point['vctrl_v']:.4f}")
    print(f"{prefix}_mhz_per_v = {point['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"{prefix}_rest_ps = {gain['rest'] * 1e12:.2f}")
    print(f"{prefix}_pump_gain_ua = {gain['gain'] * 1e6:.2f}")
    print(f"{prefix}_pump_gain_deg = {gain['phase_deg']:.2f}")
    print(f"{prefix}_pump_gain_ratio = {fits.pump_scale(fit.pump, gain['gain']):.4f}")
    print(f"bw_{prefix}_mhz = {bw / 1e6:.4f}")
    print(f"peaking_{prefix}_db = {peaking:.4f}")


def fm_figures(fit, point):
    """The FM transfer at the lock point of least bandwidth, measured and as the model takes it."""
    network = point["network"]
    measured = complex(network.h_fm(FM_PROBE))
    print(f"fm_at_worst_bw_1p6mhz = {abs(measured):.4f}")
    print(f"fm_at_worst_bw_1p6mhz_deg = {np.degrees(np.angle(measured)):.2f}")
    freqs = network.freqs[network.freqs <= 30e6]
    model = network.h_vco(freqs) * looptf.fm_ratio(freqs, fit.params["fm_direct"], fit.params["fm_poles"])
    error = np.max(np.abs(model / network.h_fm(freqs) - 1))
    print(f"fm_model_error_at_worst_bw_pct = {100 * error:.2f}")


def print_fits(fit):
    """The fitted parameters, as figures of this bench."""
    params = fit.params
    print(f"central_band = {fit.central}")
    print(f"measured_bands = {len(fit.complete)}")
    print(f"fit_ref_delay_ps = {params['ref_delay_s'] * 1e12:.2f}")
    print(f"fit_fb_delay_ps = {params['fb_delay_s'] * 1e12:.2f}")
    print(f"fit_clk_delay_ps = {params['clk_delay_s'] * 1e12:.2f}")
    print(f"fit_pfd_reset_ps = {params['pfd_reset_s'] * 1e12:.2f}")
    for code in range(4):
        print(f"fit_icp_up_{code}_ua = {fit.pump['icp_up'][code] * 1e6:.3f}")
        print(f"fit_icp_dn_{code}_ua = {fit.pump['icp_dn'][code] * 1e6:.3f}")
    for moving in fit.moving:
        tag = f"fit_moving_{fits.millivolts(moving['level'])}"
        print(f"{tag}_gain_ua = {moving['gain'] * 1e6:.2f}")
        print(f"{tag}_ratio = {fits.pump_scale(fit.pump, moving['gain']):.4f}")
        print(f"{tag}_rest_ps = {moving['rest'] * 1e12:.2f}")
        print(f"{tag}_deg = {moving['phase_deg']:.2f}")
        print(f"{tag}_charge_error_fc = {moving['charge_error'] * 1e15:.3f}")
    print(f"fit_pump_scale = {fits.pump_scale(fit.pump, fits.gain_at(fit.moving, fit.supply / 2)):.4f}")
    print(f"fit_pump_lo_v = {params['pump_lo_v']:.4f}")
    print(f"fit_pump_hi_v = {params['pump_hi_v']:.4f}")
    print(f"fit_r_kohm = {params['r_ohm'] / 1e3:.4f}")
    print(f"fit_c1_pf = {params['c1_f'] * 1e12:.3f}")
    print(f"fit_net_c0_pf = {params['net_c0_f'] * 1e12:.4f}")
    for index, (resistance, capacitance) in enumerate(params["net_branches"]):
        print(f"fit_net_branch_{index}_kohm = {resistance / 1e3:.3f}")
        print(f"fit_net_branch_{index}_pf = {capacitance * 1e12:.4f}")
    print(f"fit_net_error_pct = {100 * fit.network_fit_error:.2f}")
    for place, (control, gains) in enumerate(sorted(fit.gains.items())):
        print(f"fit_slice_point_{place}_v = {control:.4f}")
        for index, gain in enumerate(gains):
            print(f"fit_slice{index + 1}_gain_{place}_mhz_per_v = {gain / 1e6:.2f}")
    print(f"fit_fm_direct = {params['fm_direct']:.4f}")
    for index, (tau, residue) in enumerate(params["fm_poles"]):
        print(f"fit_fm_pole_{index}_ns = {tau * 1e9:.3f}")
        print(f"fit_fm_pole_{index}_residue = {residue:.4f}")
    print(f"fit_fm_error_pct = {100 * fit.fm_fit_error:.2f}")
    print(f"fit_preset_v = {params['preset_v']:.4f}")
    print(f"fit_preset_r_ohm = {params['preset_r_ohm']:.1f}")
    print(f"DILFD locking range held at band {fit.slow}, vdd/2 (a lower bound on each side, not the edge)")
    print(f"fit_dil_lock_lo_pct = {params['dil_lock_lo_pct']:.2f}")
    print(f"fit_dil_lock_hi_pct = {params['dil_lock_hi_pct']:.2f}")
    print(f"fit_comp_hi_trip_v = {params['comp_hi_trip_v']:.5f}")
    print(f"fit_comp_hi_sign = {params['comp_hi_sign']}")
    print(f"fit_comp_lo_trip_v = {params['comp_lo_trip_v']:.5f}")
    print(f"fit_comp_lo_sign = {params['comp_lo_sign']}")
    print(f"fit_comp_delay_ns = {params['comp_delay_s'] * 1e9:.3f}")
    print(f"fit_duty_offset_mv = {params['duty_offset_v'] * 1e3:.3f}")
    print(f"fit_duty_chop_invert = {params['duty_chop_invert']}")
    print(f"fit_det_mv_per_pct = {params['det_v_per_pct'] * 1e3:.3f}")
    print(f"fit_det_tau_ns = {params['det_tau_s'] * 1e9:.3f}")
    for code, duty in fit.duty["measured"].items():
        print(f"fit_duty_code_{code}_pct = {duty:.3f}")
    print(f"fit_bias_start_ns = {params['bias_start_s'] * 1e9:.1f}")
    tracking = 100 * (fit.dilfd * 2 / fit.vco - 1)
    print(f"fit_tracking_min_pct = {tracking.min():.3f}")
    print(f"fit_tracking_max_pct = {tracking.max():.3f}")
    print(f"fit_divide_departure_max_cycles = {fit.departure:.4f}")
    tried = fit.tried_bands()
    print(f"tried_bands = {len(tried)}")
    for code in range(len(fit.vco)):
        row = " ".join(f"{hz / 1e9:.4f}" for hz in fit.vco[code])
        kind = ("measured along Vctrl" if fit.measured_band(code) else
                "measured at vdd/2, shape of a neighbour" if code in tried else
                "never tried by the band search, predicted from the measured bands' step")
        print(f"VCO band {code} ({kind}), GHz at {fit.volts[0]:.3f} to {fit.volts[-1]:.3f} V: {row}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loopmeas.MeasureError, modelsim.ModelError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
