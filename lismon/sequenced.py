"""Wake and linearity benches: the whole receiver run by its sequencer, after a production trim of Rf."""

import re
import sys

import numpy as np

from lismon import measure, post, spice
from lismon.measure import MeasureError

WAKE_TRACES = ["v(vout)", "v(wake)", "v(ready)", "v(track)", "v(clamp)", "v(xdut.ota_out)", "v(iin)",
               "v(vref)", "vrbias"]

# wake bench: a product cycle with the adc held on, one with the adc opened at the hold edge, then a
# cycle with the long settle count whose tracked value is final
# Ready comes about 3.0 us after the request, so a cycle leaves about 0.9 us after the adc's latest
# sampling instant. The long cycle's hold edge comes about 13 us after its request.
CYCLE_LENGTH = 7e-6
SWITCH_DELAY = 0.5e-6
LONG_START = 2 * CYCLE_LENGTH + SWITCH_DELAY
STOP = 29.3e-6

# held bench: one product wake, read 2 us after ready
HELD_STOP = 6.8e-6

# linearity bench: one wake a photocurrent and adc mode
LINEARITY_CURRENTS = [60e-9, 0.5e-6, 1e-6, 2e-6, 3e-6, 4.5e-6, 6e-6]
LINEARITY_PERIOD = 6.5e-6
LINEARITY_REQUEST = 0.517e-6
LINEARITY_RELEASE = 6.1e-6
WAKE_DELAY = 1.017e-6

RECEIVER = "xdut vdda 0 iin vref vout enable preset clamp track rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon"
RECEIVER_LINE = re.compile(r"^xdut\s.*$", re.IGNORECASE | re.MULTILINE)


def receiver_first(bench):
    """The bench text split into the receiver's instance line and the rest."""
    lines = RECEIVER_LINE.findall(bench)
    if len(lines) != 1:
        raise MeasureError(f"the bench has {len(lines)} xdut lines, expected one")
    return lines[0], RECEIVER_LINE.sub("", bench, count=1)


TOP_CODE = 63


def trim_reading(signoff):
    """Production trim at 27 C and 1.2 V at the corner's process: the code whose held output at 3 uA is
    nearest 0.600 V, and that held output."""
    text = spice.deck("lismon production trim of rf", signoff, RECEIVER, spice.bench_file("static.spice"),
                      spice.bench_file("trim_static.control"))
    output = spice.run(text, signoff.folder, "trim")
    code = spice.printed(output, "trim_code")
    if code != round(code) or not 0 <= code <= TOP_CODE:
        raise MeasureError(f"the trim chose code {code:g}, not a code of 0 to {TOP_CODE}")
    held = spice.printed(output, "trim_held_v")
    print(f"trim_code = {code:.0f}")
    print(f"trim_held_v = {held:.6g}")
    print(f"trim_step_mv = {spice.printed(output, 'trim_step_mv'):.4g}")
    return int(code), held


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


def start_figures(cycle, threshold, high):
    """The start phase: headroom of the loop nodes to the rails, and the follower's error at release."""
    time = cycle["axis"]
    start = measure.crossing(time, cycle["v(clamp)"], threshold, rising=True)
    release = measure.crossing(time, cycle["v(clamp)"], threshold, rising=False)
    whole = (time > start) & (time < release)
    settled = (time > release - 70e-9) & (time < release - 20e-9)
    nodes = [cycle["v(xdut.ota_out)"], cycle["v(iin)"]]
    headroom = min(min(np.min(node[whole]), np.min(high - node[whole])) for node in nodes)
    follower = max(np.max(np.abs(node[settled] - cycle["v(vref)"][settled])) for node in nodes)
    reference = np.max(np.abs(cycle["v(vref)"][whole] - post.REFERENCE))
    return {"start_headroom_mv": headroom * 1e3, "start_follower_mv": follower * 1e3,
            "start_vref_mv": reference * 1e3}


def wake_sources():
    """The wake bench's request, long count and adc mode: a product cycle with the adc kept, one with
    the adc opened at the hold edge, then the long cycle."""
    # the long count and the adc mode change only while both sequencers sleep
    edges = [WAKE_DELAY, CYCLE_LENGTH, CYCLE_LENGTH + WAKE_DELAY, 2 * CYCLE_LENGTH,
             LONG_START + WAKE_DELAY]
    return "\n".join([
        f"ipd iin 0 {post.PHOTOCURRENT:g}",
        f"vwake wake 0 {level_steps(edges)}",
        f"vlong long_settle 0 {level_steps([LONG_START])}",
        f"vadc_mode adc_mode 0 {level_steps([CYCLE_LENGTH + SWITCH_DELAY, LONG_START])}",
    ])


def wake_final(data, threshold):
    """The tracked value just before the hold edge of the long cycle."""
    long_cycle = window(data, LONG_START, STOP)
    hold_edge = measure.crossing(long_cycle["axis"], long_cycle["v(track)"], threshold, rising=False)
    before = (long_cycle["axis"] >= hold_edge - 60e-9) & (long_cycle["axis"] <= hold_edge - 10e-9)
    if not np.any(before):
        raise MeasureError("no samples before the hold edge of the long cycle")
    return float(np.mean(long_cycle["v(vout)"][before]))


def wake_data(signoff, code):
    """The transistor wake's waveforms."""
    output = spice.run(sequenced_deck(signoff, code, wake_sources(), STOP), signoff.folder, "wake")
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
    settling = (first["axis"] > release) & (first["axis"] < release + 3e-6)
    post.check_bias(float(np.mean(first["vrbias"][settling])))

    cycles = []
    for name, begin in (("adc_kept", 0.0), ("adc_open", CYCLE_LENGTH + SWITCH_DELAY)):
        cycle = window(data, begin, begin + CYCLE_LENGTH)
        figures = measure.wake_figures(cycle["axis"], cycle["v(wake)"], cycle["v(ready)"], cycle["v(vout)"],
                                       final, logic_high=high)
        ready = measure.crossing(cycle["axis"], cycle["v(ready)"], threshold, rising=True)
        figures["held_v"] = held_at(cycle, ready + 2e-6)
        figures.update(start_figures(cycle, threshold, high))
        for key, value in figures.items():
            print(f"{key}_{name} = {value:.5g}")
        cycles.append(figures)
    return final, cycles


def wake():
    signoff = spice.Signoff()
    code = trim(signoff)
    final, cycles = wake_cycles(signoff, wake_data(signoff, code))
    print(f"final_v = {final:.5g}")
    print(f"start_follower_mv = {measure.worst([c['start_follower_mv'] for c in cycles], lowest=False):.4g}")
    print(f"start_headroom_mv = {measure.worst([c['start_headroom_mv'] for c in cycles]):.4g}")
    print(f"start_vref_mv = {measure.worst([c['start_vref_mv'] for c in cycles], lowest=False):.4g}")
    print(f"settle_us = {cycles[0]['settle_us']:.4g}")
    print(f"wake_us = {measure.worst([c['wake_us'] for c in cycles], lowest=False):.4g}")
    print(f"ready_margin_us = {measure.worst([c['ready_margin_us'] for c in cycles]):.4g}")
    ideal = post.REFERENCE + post.TRANSIMPEDANCE * post.PHOTOCURRENT
    held = max((c["held_v"] for c in cycles), key=lambda value: abs(value - ideal))
    print(f"held_v = {held:.5g}")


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
    instant = ready + 2e-6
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
        cycle = window(data, begin, begin + LINEARITY_PERIOD)
        ready = measure.crossing(cycle["axis"], cycle["v(ready)"], threshold, rising=True)
        if index == 0:
            release = measure.crossing(cycle["axis"], cycle["v(clamp)"], threshold, rising=False)
            settling = (cycle["axis"] > release) & (cycle["axis"] < ready)
            post.check_bias(float(np.mean(cycle["vrbias"][settling])))
        value = held_at(cycle, ready + 2e-6)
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
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
