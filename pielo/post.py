"""Post-processing of a bench's run folder: python3 -m pielo.post BENCH [--dir DIR]."""
import argparse
import math
import os
import sys
from pathlib import Path

from pielo.runfiles import MeasurementError, read_table, require_alive, sweep_columns, time_columns


def note(text):
    print(text, file=sys.stderr)


def transient(run_dir, name, columns):
    path = run_dir / name
    return time_columns(path, read_table(path, ("time",) + columns))


def sweep(run_dir, name, columns):
    path = run_dir / name
    return sweep_columns(path, read_table(path, ("frequency",) + columns))


# Each bench imports its own module, so that a run loads only the parts of scipy it needs.
def post_split(run_dir):
    from pielo import split

    table = transient(run_dir, "split.txt", ("vin", "ap", "lo", "hi"))
    require_alive(run_dir)
    result = split.measure(table["time"], table["vin"], table["ap"], table["lo"], table["hi"])
    note(f"low band over 75-100 MHz: {result.low_band_db:.2f} dB")
    note(f"high band over 1-5 MHz: {result.high_band_db:.2f} dB")
    note(f"sum against all-pass: {result.sum_db:.2f} dB with gain {result.sum_gain:.4f} "
         f"and delay {result.sum_delay_s * 1e9:.3f} ns")
    start, deviation = result.ap_worst
    note(f"all-pass against input, worst 50 ns window: {deviation:+.2f} dB at {start * 1e9:.0f} ns "
         f"({split.chirp_frequency(start) / 1e6:.1f} MHz)")
    return [("split_error_db", result.figure()), ("sum_error_db", result.sum_db),
            ("ap_error_db", abs(result.ap_worst_db))]


def post_residue(run_dir):
    from pielo import residue

    table = sweep(run_dir, "residue.txt", ("vin_mag", "hi_mag"))
    require_alive(run_dir, need_ac=True)
    return [("residue_db", residue.residue_db(table["frequency"], table["vin_mag"], table["hi_mag"]))]


def post_lp_corner_fc(run_dir):
    from pielo import corner

    table = sweep(run_dir, "lp_ac.txt", ("vin_mag", "lo_mag"))
    require_alive(run_dir, need_ac=True)
    return [("fc_mhz", corner.corner_frequency(table["frequency"], table["vin_mag"], table["lo_mag"]) / 1e6)]


def post_thd(run_dir):
    from pielo import thd

    table = transient(run_dir, "thd.txt", ("lo",))
    require_alive(run_dir)
    return [("thd_dbc", thd.thd_dbc(table["time"], table["lo"]))]


def post_noise(run_dir):
    from pielo import noise

    table = sweep(run_dir, "noise.txt", ("onoise_spectrum",))
    require_alive(run_dir)
    return [("vn_uvrms", noise.integrated_noise(table["frequency"], table["onoise_spectrum"]) * 1e6)]


def post_wakeup(run_dir):
    from pielo import wakeup

    table = transient(run_dir, "wakeup.txt", ("pd", "lop", "lon", "hip", "hin"))
    require_alive(run_dir)
    wake = wakeup.wake_time(table["time"], table["pd"], table["lop"], table["lon"], table["hip"], table["hin"])
    note(f"release at {wake.release_s * 1e9:.2f} ns, settled at {wake.end_s * 1e9:.2f} ns, "
         f"last to settle: {wake.limiting}, final common modes {wake.final_cm_lo_v * 1e3:.1f} mV (low band) "
         f"and {wake.final_cm_hi_v * 1e3:.1f} mV (high band)")
    return [("t_wake_ns", wake.t_wake_s * 1e9)]


def post_supply(run_dir):
    from pielo import supply

    table = transient(run_dir, "supply.txt", ("idd",))
    require_alive(run_dir)
    idd = supply.supply_current(table["time"], table["idd"])
    if idd <= 0:
        raise MeasurementError(f"supply current is {idd * 1e3:.4g} mA, not positive; idd must be drawn from vdd")
    return [("idd_ma", idd * 1e3)]


def post_pd_current(run_dir):
    from pielo import supply

    table = transient(run_dir, "pd_current.txt", ("pd", "idd"))
    require_alive(run_dir)
    idd = supply.power_down_current(table["time"], table["pd"], table["idd"])
    if idd < 0:
        raise MeasurementError(f"power-down current is {idd * 1e6:.4g} uA, negative; idd must be drawn from vdd")
    return [("idd_ua", idd * 1e6)]


def post_cmfb_loop(run_dir, loops=None):
    from pielo import cmfb

    paths = sorted(run_dir.glob("loop_*.txt"))
    if loops:
        wanted = [run_dir / f"loop_{name}.txt" for name in loops]
        absent = [path.name for path in wanted if not path.is_file()]
        if absent:
            raise MeasurementError(f"{run_dir}: {', '.join(absent)}: file not found")
    if not paths:
        raise MeasurementError(f"{run_dir}: no loop_*.txt files")
    require_alive(run_dir)

    margins = {}
    for path in paths:
        table = sweep_columns(path, read_table(
            path, ("frequency", "tv_re", "tv_im", "ti_re", "ti_im")))
        loop_gain = cmfb.double_injection_loop_gain(*(table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("tv", "ti")))
        try:
            margins[path.stem.removeprefix("loop_")] = cmfb.phase_margin(table["frequency"], loop_gain)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None

    worst = min(margins, key=lambda name: margins[name][0])
    for name, (margin, crossover) in margins.items():
        note(f"{name}: phase margin {margin:.1f} deg at {crossover / 1e6:.4g} MHz")
    note(f"worst loop: {worst}, {margins[worst][0]:.1f} deg")
    return [("pm_deg", margins[worst][0])]


CM_LOOPS = ("bq1_n1", "bq1_n2", "bq2_n1", "bq2_n2", "ap_n1", "ap_n2")


def post_cm_loops(run_dir):
    from pielo import cmfb

    require_alive(run_dir, need_ac=False)
    margins = {}
    for name in CM_LOOPS:
        ratios = []
        for side in ("cmc", "node"):
            table = sweep(run_dir, f"from_{side}_{name}.txt", ("r_re", "r_im"))
            ratios.append((table["frequency"], table["r_re"] + 1j * table["r_im"]))
        (frequency, node_over_cmc), (other, cmc_over_node) = ratios
        if len(frequency) != len(other) or (frequency != other).any():
            raise MeasurementError(f"{name}: its two runs have different frequencies")
        try:
            margins[name] = cmfb.phase_margin(frequency, cmfb.ratio_loop_gain(node_over_cmc, cmc_over_node))
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None

    for name, (margin, crossover) in margins.items():
        note(f"{name}: phase margin {margin:.1f} deg at {crossover / 1e6:.4g} MHz")
    worst = min(margins, key=lambda name: margins[name][0])
    note(f"worst loop: {worst}, {margins[worst][0]:.1f} deg")
    return [("pm_deg", margins[worst][0])]


def post_bias_start(run_dir):
    from pielo import bias

    ramp = transient(run_dir, "bias_start.txt", ("vdd", "iref"))
    sweep_path = run_dir / "bias_dc.txt"
    dc = read_table(sweep_path, ("vdd", "iref"))
    records = require_alive(run_dir)
    nominal = records[-1]["iref_nom_ua"] * 1e-6

    ratio = bias.check_dc_sweep(dc["vdd"], dc["iref"], nominal)
    start, t95, settle, final = bias.start_time(ramp["time"], ramp["vdd"], ramp["iref"], nominal)
    note(f"vdd at 95% at {t95 * 1e9:.1f} ns, iref settled at {settle * 1e9:.1f} ns to {final * 1e6:.4g} uA; "
         f"DC sweep top at {100 * ratio:.0f}% of nominal")
    return [("t_start_ns", start * 1e9)]


BENCHES = {
    "split": post_split,
    "residue": post_residue,
    "thd": post_thd,
    "noise": post_noise,
    "wakeup": post_wakeup,
    "supply": post_supply,
    "pd_current": post_pd_current,
    "cmfb_loop": post_cmfb_loop,
    "bias_start": post_bias_start,
    "cm_loops": post_cm_loops,
    "lp_corner_fc": post_lp_corner_fc,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pielo.post", description="Figures of one bench's run.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--loops", help="cmfb_loop: comma-separated loop names whose loop_NAME.txt must be there")
    args = parser.parse_args(argv)
    if args.loops and args.bench != "cmfb_loop":
        parser.error("--loops belongs to cmfb_loop")

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        note(f"{args.bench}: no run folder; set SIGNOFF_DIR or give --dir")
        return 1
    run_dir = Path(folder)
    if not run_dir.is_dir():
        note(f"{args.bench}: run folder {run_dir} not found")
        return 1

    # Every figure is computed before any is printed, so a failure prints none.
    try:
        if args.bench == "cmfb_loop":
            figures = post_cmfb_loop(run_dir, args.loops.split(",") if args.loops else None)
        else:
            figures = BENCHES[args.bench](run_dir)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except MeasurementError as error:
        note(f"{args.bench}: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
