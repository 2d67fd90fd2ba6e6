"""Wake and linearity benches: the whole receiver run by its sequencer, after a production trim of Rf."""

import re
import sys

import numpy as np

from lismon import cycle, measure, post, spice
from lismon.measure import MeasureError

WAKE_TRACES = ["v(vout)", "v(wake)", "v(ready)", "v(track)", "v(clamp)", "v(xdut.ota_out)", "v(iin)",
               "v(vref)", "vrbias"]

CYCLE = cycle.product()
FULL_SCALE = 6e-6

# wake bench: a product cycle with the adc held on, one with the adc opened at the hold edge, then a
# cycle with the long settle count whose tracked value is final, all at 3 uA. Full scale follows, a
# product cycle and a long one at 6 uA. Every cycle leaves about 0.9 us after the adc's latest
# sampling instant, and a wake begins 1.017 us into its cycle.
WAKE_DELAY = 1.017e-6
SWITCH_DELAY = 0.5e-6
CYCLE_LENGTH = cycle.up_to_period(WAKE_DELAY + CYCLE.ready_after_request() + cycle.HELD_AFTER_READY + 0.9e-6)
LONG_START = 2 * CYCLE_LENGTH + SWITCH_DELAY
LONG_LENGTH = cycle.up_to_period(WAKE_DELAY + CYCLE.ready_after_request(CYCLE.long_cycles) + 0.5e-6)
STOP = LONG_START + LONG_LENGTH
FULL_SCALE_START = STOP + SWITCH_DELAY
FULL_SCALE_LONG_START = FULL_SCALE_START + CYCLE_LENGTH + SWITCH_DELAY
FULL_SCALE_STOP = FULL_SCALE_LONG_START + LONG_LENGTH

# held bench: one product wake, read 2 us after ready
HELD_STOP = CYCLE_LENGTH - 0.2e-6

# linearity bench: one wake a photocurrent and adc mode, wake falling at least 0.5 us after the
# latest sampling instant
LINEARITY_CURRENTS = [60e-9, 0.5e-6, 1e-6, 2e-6, 3e-6, 4.5e-6, 6e-6]
LINEARITY_REQUEST = 0.517e-6
LINEARITY_RELEASE = cycle.up_to_period(LINEARITY_REQUEST + CYCLE.ready_after_request() + cycle.HELD_AFTER_READY
                                       + 0.5e-6)
LINEARITY_PERIOD = LINEARITY_RELEASE + 0.4e-6

RECEIVER = "xdut vdda 0 iin vref vout enable preset clamp track rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon"
RECEIVER_LINE = re.compile(r"^xdut\s.*$", re.IGNORECASE | re.MULTILINE)


def receiver_first(bench):
    """The bench text split into the receiver's instance line and the rest."""
    lines = RECEIVER_LINE.findall(bench)
    if len(lines) != 1:
        raise MeasureError(f"the bench has {len(lines)} xdut lines, expected one")
    return lines[0], RECEIVER_LINE.sub("", bench, count=1)


TOP_CODE = 63
TRIM_TEMP = 27
TRIM_VDD = 1.2
POWER_INCLUDE = ".include ../cells/lismon_power.spice"


def static_fixture():
    """benches/static.spice with the always-on gates that drive its controls in line."""
    text = spice.bench_file("static.spice")
    if POWER_INCLUDE not in text:
        raise MeasureError("benches/static.spice does not include the always-on cells")
    return text.replace(POWER_INCLUDE, spice.POWER_CELLS.read_text())


def trim_reading(signoff):
    """Production trim at 27 C and 1.2 V at the corner's process: the code whose held output at 3 uA is
    nearest 0.600 V, and that held output."""
    stale = cycle.stale(CYCLE)
    if stale:
        raise MeasureError(f"{', '.join(path.name for path in stale)} does not follow the counts of the RTL: "
                           "run python3 -m lismon.cycle write")
    # the receiver goes first, as in the sequenced deck, so that both draw the same mismatch
    text = spice.deck("lismon production trim of rf", signoff, RECEIVER, static_fixture(),
                      spice.bench_file("trim_static.control"))
    output = spice.run(text, signoff.folder, "trim")
    code, held = trim_result(output)
    print(f"trim_code = {code}")
    print(f"trim_held_v = {held:.6g}")
    print(f"trim_step_mv = {spice.printed(output, 'trim_step_mv'):.4g}")
    print(f"trim_trials = {spice.printed(output, 'trim_trials'):.0f}")
    return code, held


def trim_result(output):
    """The code that the trim chose and its held output, from the trim's printout."""
    code = spice.printed(output, "trim_code")
    if code != round(code) or not 0 <= code <= TOP_CODE:
        raise MeasureError(f"the trim chose code {code:g}, not a code of 0 to {TOP_CODE}")
    return int(code), spice.printed(output, "trim_held_v")


def trim(signoff):
    return trim_reading(signoff)[0]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def level_steps(edges, high="{vddd}"):
    """A bench logic level that toggles at each time in edges, starting low, with 2 ns edges."""
    points = [(0, 0)]
    level = False
    for time in edges:
        points.append((time, high if level else 0))
        level = not level
        points.append((time + 2e-9, high if level else 0))
    return pwl(points)


def bias_nodes(signoff):
    """The two ends of Rbias. The extracted core is flat, so its inner nets are named xbias_NET."""
    joint = "_" if "xbias_source2" in signoff.netlist else "."
    return f"v(xdut.xcore.xbias{joint}source2)", f"v(xdut.xcore.xbias{joint}rbottom)"


def sequenced_deck(signoff, code, sources, stop):
    fixture = spice.sequenced_fixture(signoff.folder)
    traces = " ".join(trace for trace in WAKE_TRACES if trace != "vrbias")
    source2, rbottom = bias_nodes(signoff)
    control = f"""
.control
set num_threads=1
save {traces} v(preset) v(seq_live) {source2} {rbottom}
tran 10n {stop:.6g}
let vrbias = {source2} - {rbottom}
* a dead co-simulation never releases the sequencer's reset
meas tran live_peak max v(seq_live)
echo "live_seen = $&live_peak"
write wake.raw {traces} vrbias
.endc
"""
    # mismatch is drawn instance by instance in netlist order, so the receiver goes first here and in
    # the trim deck to give both the same draw
    receiver, fixture = receiver_first(fixture)

    # the hold and adc capacitors start discharged, as after power-up
    return spice.deck("lismon whole receiver under its sequencer", signoff, receiver, fixture,
                      f".param code={code}", ".ic v(vout)=0 v(adc)=0", sources, control)


def check_sequencer(output, signoff):
    if spice.printed(output, "live_seen") < signoff.vdd / 2:
        raise MeasureError("the sequencer never released its reset: the co-simulation did not run")


def window(data, start, stop):
    keep = (data["axis"] >= start) & (data["axis"] <= stop)
    return {name: values[keep] for name, values in data.items()}


def held_at(data, instant):
    return float(np.interp(instant, data["axis"], data["v(vout)"]))


def start_figures(record, threshold, high):
    """The start phase: headroom of the loop nodes to the rails, and the follower's error at release."""
    time = record["axis"]
    start = measure.crossing(time, record["v(clamp)"], threshold, rising=True)
    release = measure.crossing(time, record["v(clamp)"], threshold, rising=False)
    whole = (time > start) & (time < release)
    settled = (time > release - 70e-9) & (time < release - 20e-9)
    nodes = [record["v(xdut.ota_out)"], record["v(iin)"]]
    headroom = min(min(np.min(node[whole]), np.min(high - node[whole])) for node in nodes)
    follower = max(np.max(np.abs(node[settled] - record["v(vref)"][settled])) for node in nodes)
    reference = np.max(np.abs(record["v(vref)"][whole] - post.REFERENCE))
    return {"start_headroom_mv": headroom * 1e3, "start_follower_mv": follower * 1e3,
            "start_vref_mv": reference * 1e3}


def wake_sources(full_scale=False):
    """The wake bench's request, long count, adc mode and photocurrent: a product cycle with the adc
    kept, one with the adc opened at the hold edge, then the long cycle, and with full_scale a product
    cycle and a long cycle at 6 uA after them."""
    # the long count, the adc mode and the photocurrent change only while both sequencers sleep
    edges = [WAKE_DELAY, CYCLE_LENGTH, CYCLE_LENGTH + WAKE_DELAY, 2 * CYCLE_LENGTH,
             LONG_START + WAKE_DELAY]
    long_edges = [LONG_START]
    current = f"{post.PHOTOCURRENT:g}"
    if full_scale:
        edges += [STOP, FULL_SCALE_START + WAKE_DELAY, FULL_SCALE_START + CYCLE_LENGTH,
                  FULL_SCALE_LONG_START + WAKE_DELAY]
        long_edges += [FULL_SCALE_START, FULL_SCALE_LONG_START]
        change = STOP + 0.2e-6
        current = pwl([(0, post.PHOTOCURRENT), (change, post.PHOTOCURRENT), (change + 50e-9, FULL_SCALE)])
    return "\n".join([
        f"ipd iin 0 {current}",
        f"vwake wake 0 {level_steps(edges)}",
        f"vlong long_settle 0 {level_steps(long_edges)}",
        f"vadc_mode adc_mode 0 {level_steps([CYCLE_LENGTH + SWITCH_DELAY, LONG_START])}",
    ])


def tracked_at_hold(data, threshold):
    """vout while tracking, averaged from 60 to 10 ns before the first hold edge of data."""
    hold_edge = measure.crossing(data["axis"], data["v(track)"], threshold, rising=False)
    before = (data["axis"] >= hold_edge - 60e-9) & (data["axis"] <= hold_edge - 10e-9)
    if not np.any(before):
        raise MeasureError("no samples before the hold edge")
    return float(np.mean(data["v(vout)"][before]))


def wake_final(data, threshold, start=LONG_START, stop=STOP):
    """The tracked value just before the hold edge of the long cycle."""
    return tracked_at_hold(window(data, start, stop), threshold)


def wake_data(signoff, code, full_scale=False):
    """The transistor wake's waveforms."""
    stop = FULL_SCALE_STOP if full_scale else STOP
    output = spice.run(sequenced_deck(signoff, code, wake_sources(full_scale), stop), signoff.folder, "wake")
    check_sequencer(output, signoff)
    return measure.read_raw(signoff.folder / "wake.raw", WAKE_TRACES)


def wake_cycles(signoff, data):
    """The transistor wake's final value and the figures of both product cycles, printed as they come."""
    high = signoff.vdd
    threshold = high / 2

    final = wake_final(data, threshold)

    # bias current while settling in the first cycle
    first = window(data, 0, CYCLE_LENGTH)
    release = measure.crossing(first["axis"], first["v(clamp)"], threshold, rising=False)
    ready = measure.crossing(first["axis"], first["v(ready)"], threshold, rising=True)
    settling = (first["axis"] > release) & (first["axis"] < ready)
    post.check_bias(float(np.mean(first["vrbias"][settling])))

    cycles = []
    for name, begin in (("adc_kept", 0.0), ("adc_open", CYCLE_LENGTH + SWITCH_DELAY)):
        record = window(data, begin, begin + CYCLE_LENGTH)
        figures = measure.wake_figures(record["axis"], record["v(wake)"], record["v(ready)"], record["v(vout)"],
                                       final, logic_high=high)
        ready = measure.crossing(record["axis"], record["v(ready)"], threshold, rising=True)
        figures["held_v"] = held_at(record, ready + cycle.HELD_AFTER_READY)
        figures["settling_residue_mv"] = (tracked_at_hold(record, threshold) - final) * 1e3
        figures.update(start_figures(record, threshold, high))
        for key, value in figures.items():
            print(f"{key}_{name} = {value:.6g}")
        cycles.append(figures)
    return final, cycles


def full_scale_cycle(signoff, data):
    """The 6 uA product cycle's figures against the final value of the 6 uA long cycle."""
    for name in ("v(wake)", "v(ready)", "v(track)", "v(vout)"):
        if name not in data:
            raise MeasureError(f"the wake record has no {name}")
    if data["axis"][-1] < FULL_SCALE_STOP - 0.1e-6:
        raise MeasureError("the wake record ends before the long cycle at 6 uA")
    high = signoff.vdd
    threshold = high / 2
    final = wake_final(data, threshold, FULL_SCALE_LONG_START, FULL_SCALE_STOP)
    product = window(data, FULL_SCALE_START, FULL_SCALE_START + CYCLE_LENGTH)
    figures = measure.wake_figures(product["axis"], product["v(wake)"], product["v(ready)"], product["v(vout)"],
                                   final, logic_high=high)
    ready = measure.crossing(product["axis"], product["v(ready)"], threshold, rising=True)
    figures["held_v"] = held_at(product, ready + cycle.HELD_AFTER_READY)
    figures["settling_residue_mv"] = (tracked_at_hold(product, threshold) - final) * 1e3
    figures["final_v"] = final
    return figures


def wake(full_scale=True):
    signoff = spice.Signoff()
    code, trimmed = trim_reading(signoff)
    data = wake_data(signoff, code, full_scale)
    final, cycles = wake_cycles(signoff, data)
    print(f"final_v = {final:.6g}")
    # the trim's cycle is the first one's, adc kept and read 2 us after ready, but at 27 C and 1.2 V
    if abs(signoff.temp - TRIM_TEMP) < 0.01 and abs(signoff.vdd - TRIM_VDD) < 1e-3:
        print(f"trim_to_wake_uv = {(cycles[0]['held_v'] - trimmed) * 1e6:.4g}")
    print(f"start_follower_mv = {measure.worst([c['start_follower_mv'] for c in cycles], lowest=False):.4g}")
    print(f"start_headroom_mv = {measure.worst([c['start_headroom_mv'] for c in cycles]):.4g}")
    print(f"start_vref_mv = {measure.worst([c['start_vref_mv'] for c in cycles], lowest=False):.4g}")
    print(f"settle_us = {cycles[0]['settle_us']:.4g}")
    print(f"wake_us = {measure.worst([c['wake_us'] for c in cycles], lowest=False):.4g}")
    print(f"ready_margin_us = {measure.worst([c['ready_margin_us'] for c in cycles]):.4g}")
    ideal = post.REFERENCE + post.TRANSIMPEDANCE * post.PHOTOCURRENT
    held = max((c["held_v"] for c in cycles), key=lambda value: abs(value - ideal))
    print(f"held_v = {held:.6g}")
    residue = max((c["settling_residue_mv"] for c in cycles), key=abs)
    print(f"settling_residue_mv = {residue:.4g}")
    if full_scale:
        figures = full_scale_cycle(signoff, data)
        for key, value in figures.items():
            stem, unit = key.rsplit("_", 1)
            print(f"{stem}_6ua_{unit} = {value:.6g}")


def held_sources():
    """One product wake at 3 uA with the adc kept."""
    return "\n".join([
        f"ipd iin 0 {post.PHOTOCURRENT:g}",
        f"vwake wake 0 {level_steps([WAKE_DELAY])}",
        "vlong long_settle 0 0",
        "vadc_mode adc_mode 0 0",
    ])


def held_figures(data, threshold, trimmed):
    """The held output 2 us after ready, its error against 0.600 V and its difference from the trim's
    reading, from one product wake."""
    for name in ("v(clamp)", "v(ready)", "v(vout)", "vrbias"):
        if name not in data:
            raise MeasureError(f"the wake record has no {name}")
    release = measure.crossing(data["axis"], data["v(clamp)"], threshold, rising=False)
    ready = measure.crossing(data["axis"], data["v(ready)"], threshold, rising=True)
    instant = ready + cycle.HELD_AFTER_READY
    if instant > data["axis"][-1]:
        raise MeasureError("the record ends before 2 us after ready")
    settling = (data["axis"] > release) & (data["axis"] < ready)
    post.check_bias(float(np.mean(data["vrbias"][settling])))
    value = held_at(data, instant)
    ideal = post.REFERENCE + post.TRANSIMPEDANCE * post.PHOTOCURRENT
    return {"held_v": value, "held_error_mv": (value - ideal) * 1e3, "trim_to_wake_mv": (value - trimmed) * 1e3}


def held():
    """The trim and one product wake."""
    signoff = spice.Signoff()
    code, trimmed = trim_reading(signoff)
    output = spice.run(sequenced_deck(signoff, code, held_sources(), HELD_STOP), signoff.folder, "wake")
    check_sequencer(output, signoff)
    data = measure.read_raw(signoff.folder / "wake.raw", WAKE_TRACES)
    figures = held_figures(data, signoff.vdd / 2, trimmed)
    print(f"held_v = {figures['held_v']:.6g}")
    print(f"held_error_mv = {figures['held_error_mv']:.4g}")
    print(f"trim_to_wake_mv = {figures['trim_to_wake_mv']:.4g}")


def linearity():
    signoff = spice.Signoff()
    code = trim(signoff)
    wakes = [(current, mode) for current in LINEARITY_CURRENTS for mode in (0, 1)]
    # the photocurrent and the adc mode change in sleep, and wake stays high past the sampling instant
    wake_edges, mode_edges, current_points = [], [], [(0, LINEARITY_CURRENTS[0])]
    mode = 0
    for index, (current, wake_mode) in enumerate(wakes):
        begin = index * LINEARITY_PERIOD
        current_points += [(begin + 0.1e-6, current_points[-1][1]), (begin + 0.15e-6, current)]
        if wake_mode != mode:
            mode_edges.append(begin + 0.3e-6)
            mode = wake_mode
        wake_edges += [begin + LINEARITY_REQUEST, begin + LINEARITY_RELEASE]
    stop = len(wakes) * LINEARITY_PERIOD
    sources = "\n".join([
        f"ipd iin 0 {pwl(current_points)}",
        f"vwake wake 0 {level_steps(wake_edges)}",
        "vlong long_settle 0 0",
        f"vadc_mode adc_mode 0 {level_steps(mode_edges)}",
    ])
    output = spice.run(sequenced_deck(signoff, code, sources, stop), signoff.folder, "wake")
    check_sequencer(output, signoff)
    data = measure.read_raw(signoff.folder / "wake.raw", WAKE_TRACES)
    threshold = signoff.vdd / 2

    held = {0: [], 1: []}
    for index, (current, wake_mode) in enumerate(wakes):
        begin = index * LINEARITY_PERIOD
        record = window(data, begin, begin + LINEARITY_PERIOD)
        ready = measure.crossing(record["axis"], record["v(ready)"], threshold, rising=True)
        if index == 0:
            release = measure.crossing(record["axis"], record["v(clamp)"], threshold, rising=False)
            settling = (record["axis"] > release) & (record["axis"] < ready)
            post.check_bias(float(np.mean(record["vrbias"][settling])))
        value = held_at(record, ready + cycle.HELD_AFTER_READY)
        held[wake_mode].append(value)
        print(f"held_{current * 1e9:.0f}na_mode{wake_mode}_v = {value:.6g}")

    results = []
    for wake_mode, name in ((0, "adc_kept"), (1, "adc_open")):
        figure = measure.nonlinearity_pct(LINEARITY_CURRENTS, held[wake_mode])
        span = held[wake_mode][-1] - held[wake_mode][0]
        print(f"inl_pct_fs_{name} = {figure:.4g}")
        print(f"span_v_{name} = {span:.5g}")
        results.append(figure)
    print(f"inl_pct_fs = {measure.worst(results, lowest=False):.4g}")


BENCHES = {"wake": wake, "linearity": linearity, "held": held}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m lismon.sequenced {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return run(BENCHES[argv[1]])


def run(bench):
    try:
        bench()
    except MeasureError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
