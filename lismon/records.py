"""Model records too long for CI: held output from 0 to 6 uA, and average supply current against sampling rate."""

import datetime
import os
import re
import sys
from pathlib import Path

import numpy as np

from lismon import clock, measure, model, post, sequenced, spice
from lismon.measure import MeasureError

RECORDS = spice.ROOT / "doc" / "records"

CURRENTS = np.linspace(0, 6e-6, 61)
PERIOD = sequenced.LINEARITY_PERIOD
REQUEST = sequenced.LINEARITY_REQUEST
RELEASE = sequenced.LINEARITY_RELEASE
RATES_PER_DECADE = 10
LEAST_RATE = 1.0

# The model's wake stopped with timestep too small about 4.5 ns after the clock edge that raises ready,
# where the sequencer's outputs ramp and the kit buffers and always-on gates that carry them switch,
# each time at another wake. A source with a corner every 0.1 ns over that edge of every wake holds
# the step small there, as the supply bench does over its clock edges.
PACING_SPACING = 0.1e-9
PACING_LENGTH = 10e-9
CLOCK_PULSE = re.compile(r"^vclk\s+clk\s+0\s+pulse\(\s*\S+\s+\S+\s+(\S+)n\s", re.IGNORECASE | re.MULTILINE)

PRINTED = re.compile(r"^(model_\w+|trim_code)\s*=\s*(\S+)\s*$", re.MULTILINE)
PARAMETERS = ["vrbias", "tau_bias", "gm1", "g1", "c1", "islew", "vos", "rc", "cc", "gm2", "g2", "c2", "gm2_slope",
              "g2_slope", "i_quiescent", "c_inn",
              "vout_quiescent", "rf_code0", "rf_step", "cf", "c_iin", "c_out", "r_preset", "r_clamp", "r_park",
              "r_track", "c_hold", "i_droop", "q_pedestal", "i_active", "i_sleep"]


class Run:
    """The corner's run of the model bench: its header, trim code and printed parameters."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder).resolve()
        log = self.folder / "command.log"
        header = self.folder / "header.spice"
        for path in (log, header):
            if not path.is_file():
                raise MeasureError(f"{path} is missing: run the model bench at {corner} first")
        printed = {}
        for name, value in PRINTED.findall(log.read_text()):
            try:
                printed[name] = float(value)
            except ValueError as error:
                raise MeasureError(f"{log}: {name} = {value} is not a number") from error
        missing = [name for name in PARAMETERS if f"model_{name}" not in printed] + (
            [] if "trim_code" in printed else ["trim_code"])
        if missing:
            raise MeasureError(f"{log} printed no {', '.join(missing)}")
        self.values = {name: printed[f"model_{name}"] for name in PARAMETERS}
        self.code = int(printed["trim_code"])
        self.header = header.read_text()
        # the run's own start-up file loads the kit's device models
        self.init = self.folder.parents[2] / "spice"
        if not (self.init / ".spiceinit").is_file():
            raise MeasureError(f"{self.init}/.spiceinit is missing")
        self.vdd = float(re.search(r"^\.param vdd=(\S+)", self.header, re.MULTILINE).group(1))


class Bench:
    """What spice.deck and model_deck need from a run: header, netlist, folder and supply."""

    def __init__(self, run, folder):
        self.header = run.header
        self.netlist = ""
        self.folder = folder
        self.vdd = run.vdd


def ready_edges(fixture, rtl):
    """The clock edge that raises ready in each wake: the first rising edge of clk after the request
    plus the synchroniser, Start and Settle cycles."""
    match = CLOCK_PULSE.search(fixture)
    if not match:
        raise MeasureError("the sequenced fixture has no pulse source on clk with its delay in ns")
    delay = float(match.group(1)) * 1e-9
    try:
        start_cycles, settle_cycles = clock.counts(rtl)
    except ValueError as error:
        raise MeasureError(str(error)) from error
    edges = []
    for index in range(len(CURRENTS)):
        hold = index * PERIOD + REQUEST + (clock.SYNC_CYCLES + start_cycles + settle_cycles) * clock.PERIOD
        edges.append(delay + np.ceil((hold - delay) / clock.PERIOD) * clock.PERIOD)
    return edges


def pacing_source(edges):
    times = [edge + index * PACING_SPACING for edge in edges
             for index in range(round(PACING_LENGTH / PACING_SPACING) + 1)]
    if times[0] <= 0 or np.any(np.diff(times) <= 0):
        raise MeasureError("the pacing stretches of two wakes overlap")
    points = [f"{time * 1e9:.2f}n 0" for time in times]
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "vpacing pacing 0 pwl(0 0\n+ " + "\n+ ".join(lines) + ")\nrpacing pacing 0 1meg"


def sources():
    """One wake a photocurrent, the photocurrent changing in sleep."""
    wake_edges, current_points = [], [(0, CURRENTS[0])]
    for index, current in enumerate(CURRENTS):
        begin = index * PERIOD
        current_points += [(begin + 0.1e-6, current_points[-1][1]), (begin + 0.15e-6, current)]
        wake_edges += [begin + REQUEST, begin + RELEASE]
    return "\n".join([
        f"ipd iin 0 {sequenced.pwl(current_points)}",
        f"vwake wake 0 {sequenced.level_steps(wake_edges)}",
        "vlong long_settle 0 0",
        "vadc_mode adc_mode 0 0",
        pacing_source(ready_edges(spice.bench_file("sequenced.spice"), clock.RTL.read_text())),
    ])


def simulate(run, folder):
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SPICE_USERINIT_DIR"] = str(run.init)
    os.environ["PDK"] = "ihp-sg13g2"
    bench = Bench(run, folder)
    stop = len(CURRENTS) * PERIOD
    text = model.model_deck(bench, run.code, run.values, sources(), stop, supply=True)
    output = spice.run(text, folder, "records")
    sequenced.check_sequencer(output, bench)
    return measure.read_raw(folder / "model_wake.raw", ["v(vout)", "v(ready)", "v(wake)", "isupply"])


def held_values(data, high):
    held = []
    for index in range(len(CURRENTS)):
        cycle = sequenced.window(data, index * PERIOD, (index + 1) * PERIOD)
        ready = measure.crossing(cycle["axis"], cycle["v(ready)"], high / 2, rising=True)
        held.append(sequenced.held_at(cycle, ready + 2e-6))
    return np.array(held)


def wake_charge(data, sleep_current):
    """Charge drawn above the sleep current over one wake, from the wake at the middle photocurrent."""
    index = len(CURRENTS) // 2
    begin = index * PERIOD
    average = post.time_average(data["axis"], data["isupply"], begin, begin + PERIOD)
    return (average - sleep_current) * PERIOD


class SupplyRun:
    """The corner's run of the supply bench: the sequencer's vddd current asleep and its charge a wake."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder).resolve()
        raw = self.folder / "supply.raw"
        log = self.folder / "post.log"
        for path in (raw, log):
            if not path.is_file():
                raise MeasureError(f"{path} is missing: run the supply bench at {corner} first")
        self.sleep = spice.printed(log.read_text(), "isleep_vddd_na") * 1e-9
        data = measure.read_raw(raw, ["ilogic", "v(wake)", "v(ready)"])
        self.charge = sequencer_charge(data, self.sleep)


def sequencer_charge(data, sleep_current):
    """vddd charge above the sleep current from the wake edge until 1 us after ready, when the clock
    has stopped again."""
    time = data["axis"]
    high = max(np.max(data["v(wake)"]), np.max(data["v(ready)"]))
    request = measure.crossing(time, data["v(wake)"], high / 2, rising=True)
    ready = measure.crossing(time, data["v(ready)"], high / 2, rising=True, after=request)
    stop = ready + 1e-6
    if stop > time[-1]:
        raise MeasureError("the supply run ends less than 1 us after ready")
    average = post.time_average(time, data["ilogic"], request, stop)
    charge = (average - sleep_current) * (stop - request)
    if charge <= 0:
        raise MeasureError(f"the sequencer drew no charge over the wake ({charge:.3g} C)")
    return charge


def rates():
    fastest = 1 / PERIOD
    decades = np.log10(fastest / LEAST_RATE)
    count = int(np.ceil(decades * RATES_PER_DECADE)) + 1
    return np.logspace(np.log10(LEAST_RATE), np.log10(fastest), count)


def supply_stamp(supply):
    finished = datetime.datetime.fromtimestamp((supply.folder / "post.log").stat().st_mtime, datetime.timezone.utc)
    out = supply.folder.parents[2].relative_to(spice.ROOT)
    return [f"# vddd run = {finished:%Y-%m-%dT%H:%M:%SZ} signoff sim signoff/lismon.toml supply --corner {supply.corner}"
            f" --out {out}",
            "# vddd source = lismon_logic (always-on gates, header and routed sequencer as kit cells) at transistor"
            " level beside the extracted lismon_core"]


def stamp(run, command):
    """The run that made a record: the model bench's run, dated by its log, and this command."""
    finished = datetime.datetime.fromtimestamp((run.folder / "command.log").stat().st_mtime, datetime.timezone.utc)
    out = run.folder.parents[2].relative_to(spice.ROOT)
    return [f"# generated by {command}, the records step of make model-records",
            f"# run = {finished:%Y-%m-%dT%H:%M:%SZ} signoff sim signoff/lismon.toml model --corner {run.corner} --out {out}",
            f"# corner = {run.corner}",
            "# source = model, with parameters from the block simulations of that run (extracted lismon_core,"
            " schematic lismon_feedback and lismon_th)",
            f"# trim_code = {run.code}"]


def write(run, supply, command):
    data = simulate(run, run.folder / "records")
    held = held_values(data, run.vdd)
    end_point = measure.nonlinearity_pct(CURRENTS, held)
    best_fit = measure.best_fit_nonlinearity_pct(CURRENTS, held)
    slope, offset = np.polyfit(CURRENTS, held, 1)
    RECORDS.mkdir(parents=True, exist_ok=True)

    lines = stamp(run, command) + [
        f"# points = {len(CURRENTS)}, one wake each, held output read 2 us after ready",
        f"# inl_end_point_pct_fs = {end_point:.4g}",
        f"# inl_best_fit_pct_fs = {best_fit:.4g}",
        f"# best_fit_line = {offset:.6g} V + {slope / 1e3:.6g} kOhm",
        "current_ua,held_v,best_fit_error_mv",
    ] + [f"{current * 1e6:.2f},{value:.6f},{(value - offset - slope * current) * 1e3:.4f}"
         for current, value in zip(CURRENTS, held)]
    (RECORDS / f"model_linearity_{run.corner}.csv").write_text("\n".join(lines) + "\n")

    sleep = run.values["i_sleep"]
    charge = wake_charge(data, sleep)
    lines = stamp(run, command) + supply_stamp(supply) + [
        "# average current of vdda (model) and vddd (sequencer) with one wake a sample",
        f"# i_active_ua = {run.values['i_active'] * 1e6:.4g}",
        f"# i_sleep_na = {sleep * 1e9:.4g}",
        f"# charge_per_wake_pc = {charge * 1e12:.4g}",
        f"# vddd_sleep_na = {supply.sleep * 1e9:.4g}",
        f"# vddd_charge_per_wake_pc = {supply.charge * 1e12:.4g}",
        f"# fastest_rate_khz = {1e-3 / PERIOD:.4g} (one wake every {PERIOD * 1e6:.3g} us)",
        "rate_hz,vdda_ua,vddd_ua,average_ua",
    ]
    for rate in rates():
        analog = sleep + charge * rate
        logic = supply.sleep + supply.charge * rate
        lines.append(f"{rate:.5g},{analog * 1e6:.5g},{logic * 1e6:.5g},{(analog + logic) * 1e6:.5g}")
    (RECORDS / f"model_supply_rate_{run.corner}.csv").write_text("\n".join(lines) + "\n")
    print(f"{run.corner}: inl_end_point_pct_fs = {end_point:.4g}, inl_best_fit_pct_fs = {best_fit:.4g}, "
          f"charge_per_wake_pc = {charge * 1e12:.4g}")


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m lismon.records CORNER MODEL_RUN_FOLDER SUPPLY_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        write(Run(argv[1], argv[2]), SupplyRun(argv[1], argv[3]), f"python3 -m lismon.records {' '.join(argv[1:])}")
    except MeasureError as error:
        print(f"no record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
