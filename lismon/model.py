"""Model bench: the Verilog-A model's parameters from block simulations, and its wake against the transistors'."""

import math
import re
import sys

import numpy as np

from lismon import measure, post, sequenced, spice
from lismon.measure import MeasureError

MODEL_IMAGE = spice.ROOT / "build" / "model" / "lismon.osdi"
MODEL_NAME = "lismon_va"

# core bench: open loop around the 3 uA operating point, enable at 0.5 us and an input step at 5 us in
# the follower transient
CORE_ENABLE = 0.5e-6
CORE_STEP = 5e-6
CORE_STEP_SIZE = 0.2
CORE_STOP = 8e-6
FIT_BAND = (1e3, 20e6)
LOAD_CURRENTS = (3e-6, 0.0, 6e-6)

# feedback bench: out at the 3 uA level, iin at vref
FEEDBACK_OUT = 0.6
PRESET_DROP = 0.015
CLAMP_DROP = 1.6e-3
TOP_CODE = 63
PARK_DROP = 0.01

# track-and-hold bench: track falls at 1 us, the input falls to vref at 2 us as the amplifier powers down
HOLD_LEVEL = 0.6
HOLD_EDGE = 1e-6
DROOP_WINDOW = (3e-6, 11e-6)
HOLD_STOP = 12e-6

MODEL_TRACES = ["v(vout)", "v(wake)", "v(ready)", "v(track)", "v(clamp)", "v(ota_out)", "v(iin)", "v(vref)",
                "v(bias)"]

MILLER_CAPACITOR = re.compile(r"^x\S*\s+\S*ccmid\s+out\s+(cap_cmim\s.*)$", re.IGNORECASE | re.MULTILINE)
MILLER_RESISTOR = re.compile(r"^x\S*\s+\S*first\s+\S*ccmid\s+\S+\s+(rhigh\s.*)$", re.IGNORECASE | re.MULTILINE)
WIRE = re.compile(r"^\s*x\S+\s+(\S+)\s+vssa\s+cparasitic\s+c=(\S+)", re.IGNORECASE | re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# measurements

def least_squares(columns, rhs, names):
    """Real unknowns of complex linear equations, every equation and unknown given equal weight."""
    matrix = np.stack(columns, axis=1).astype(complex)
    vector = np.asarray(rhs, dtype=complex)
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(vector))):
        raise MeasureError("fit: non-finite node voltage")
    weight = np.linalg.norm(np.concatenate([matrix, vector[:, None]], axis=1), axis=1)
    if np.any(weight == 0):
        raise MeasureError("fit: an equation has no terms")
    matrix = matrix / weight[:, None]
    vector = vector / weight
    real_matrix = np.concatenate([matrix.real, matrix.imag])
    real_vector = np.concatenate([vector.real, vector.imag])
    scale = np.linalg.norm(real_matrix, axis=0)
    if np.any(scale == 0):
        raise MeasureError("fit: an unknown appears in no equation")
    solution = np.linalg.lstsq(real_matrix / scale, real_vector, rcond=None)[0] / scale
    return dict(zip(names, (float(value) for value in solution)))


def two_stage(frequency, experiments, rc, cc):
    """Fit the two-stage Miller amplifier to node voltages of AC runs, with Rc and Cc known.

    Each experiment holds complex arrays vp, vn (inputs), first, out (nodes), load (current leaving out
    through the bench's load) and inject (current injected into out). The node equations at first and out
    give gm1, g1, c1 and gm2, g2, c2 by least squares.
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    if len(omega) < 4 or not experiments:
        raise MeasureError("too few frequencies or experiments for the amplifier fit")
    if not (rc > 0 and cc > 0):
        raise MeasureError(f"rc = {rc:g} and cc = {cc:g} must be positive")
    first_columns, first_rhs, out_columns, out_rhs = [], [], [], []
    for data in experiments:
        try:
            vp, vn, first, out, load, inject = (np.asarray(data[name], dtype=complex) for name in
                                                ("vp", "vn", "first", "out", "load", "inject"))
        except KeyError as error:
            raise MeasureError(f"amplifier fit: no trace {error}") from error
        if not all(len(trace) == len(omega) for trace in (vp, vn, first, out, load, inject)):
            raise MeasureError("amplifier fit: traces and frequencies differ in length")
        miller = (first - out) / (rc + 1 / (1j * omega * cc))
        first_columns.append([vn - vp, -first, -1j * omega * first])
        first_rhs.append(miller)
        out_columns.append([-first, -out, -1j * omega * out])
        out_rhs.append(load - inject - miller)
    stack = [np.concatenate(part) for part in zip(*first_columns)]
    fitted = least_squares(stack, np.concatenate(first_rhs), ["gm1", "g1", "c1"])
    stack = [np.concatenate(part) for part in zip(*out_columns)]
    fitted.update(least_squares(stack, np.concatenate(out_rhs), ["gm2", "g2", "c2"]))
    for name in ("gm1", "gm2", "g1", "g2"):
        if not fitted[name] > 0:
            raise MeasureError(f"amplifier fit gives {name} = {fitted[name]:.3g}, not positive")
    for name in ("c1", "c2"):
        fitted[name] = max(fitted[name], 0.0)
    return {**fitted, "rc": rc, "cc": cc}


def start_time_constant(time, values, start, final, stop, band=0.05):
    """Time constant of the first-order rise that enters a band around final when values do: the time from
    start until values stay within band of final, over ln(1 / band)."""
    if not final > 0:
        raise MeasureError(f"rise to {final:g}: the final value must be positive")
    settled = measure.settle_time(time, values, final, band * final, start, stop)
    if not settled > start:
        raise MeasureError("the start-up is settled before it starts")
    return (settled - start) / math.log(1 / band)


def slew_rate(time, values, start, low, high, share=(0.2, 0.6)):
    """Mean slope of a step from low to high between two shares of its height, in V/s with its sign."""
    height = high - low
    if height == 0:
        raise MeasureError("the step has no height")
    rising = height > 0
    first, second = (measure.crossing(time, values, low + fraction * height, rising=rising, after=start)
                     for fraction in share)
    if not second > first:
        raise MeasureError("the step crosses its upper share before its lower one")
    return (share[1] - share[0]) * height / (second - first)


def settle_error_pct(model, transistors):
    """|model - transistors| as a percentage of the transistors' settling time."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0:
        raise MeasureError(f"settling times {model:g} and {transistors:g} give no comparison")
    return abs(model - transistors) / transistors * 100


# block benches

def joint(signoff):
    """Inner nets of the extracted core are flat (xota_first), those of a schematic are hierarchical."""
    return "_" if "xbias_source2" in signoff.netlist else "."


def miller_devices(netlist):
    """The model and sizes of Cc and Rc, as the core's netlist draws them."""
    found = []
    for pattern, name in ((MILLER_CAPACITOR, "Cc"), (MILLER_RESISTOR, "Rc")):
        lines = pattern.findall(netlist)
        if len(lines) != 1:
            raise MeasureError(f"the core's netlist has {len(lines)} devices that could be {name}, expected one")
        found.append(lines[0].strip())
    return found


def core_bench(signoff):
    inner = joint(signoff)
    source2, rbottom = (f"v(xcore.xbias{inner}{net})" for net in ("source2", "rbottom"))
    first = f"v(xcore.xota{inner}first)"
    capacitor, resistor = miller_devices(signoff.netlist)
    low, high = post.REFERENCE, post.REFERENCE + CORE_STEP_SIZE
    circuit = f"""
.param en0=1 lfb=1g cfb=1 shift={FEEDBACK_OUT - post.REFERENCE:g}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
ven en_drive 0 dc {{vddd * en0}} pwl(0 {{vddd * en0}} {CORE_ENABLE:g} {{vddd * en0}} {CORE_ENABLE + 2e-9:g} {{vddd}})
xbuf_en enable en_drive vddd 0 sg13g2_buf_1
vinp inp 0 dc {low} pwl(0 {low} {CORE_STEP:g} {low} {CORE_STEP + 2e-9:g} {high}) ac 0
xcore vdda 0 inp inn out enable lismon_core

* open loop for ac through a 1 GH and 1 F dc path, out sits above inn by rf times the load current
vshift out shifted dc {{shift}}
lfb shifted inn {{lfb}}
cfb inn drive {{cfb}}
vdrive drive 0 dc 0 ac 0
iinject 0 out dc 0 ac 0

* the current that rf carries at this level
rload out load {post.TRANSIMPEDANCE:g}
vload load 0 {post.REFERENCE}

* cc and rc alone, as drawn
xcc_alone cc_top 0 {capacitor}
vcc_alone cc_top 0 dc 0 ac 0
xrc_alone rc_top 0 0 {resistor}
vrc_alone rc_top 0 dc 0 ac 0
"""
    ac_traces = f"v(inp) v(inn) {first} v(out) iload idrive"
    loads = "\n".join(f"""
alterparam shift={current * post.TRANSIMPEDANCE:g}
reset
op
let vrbias = {source2} - {rbottom}
write core_op_{index}.raw vrbias

alter vdrive acmag=1
ac dec 20 {FIT_BAND[0]:g} {FIT_BAND[1]:g}
let iload = i(vload)
let idrive = i(vdrive)
write core_ac_input_{index}.raw {ac_traces}

alter vdrive acmag=0
alter iinject acmag=1
ac dec 20 {FIT_BAND[0]:g} {FIT_BAND[1]:g}
let iload = i(vload)
let idrive = i(vdrive)
write core_ac_output_{index}.raw {ac_traces}
""" for index, current in enumerate(LOAD_CURRENTS))
    control = f"""
.control
set num_threads=1
op
let vrbias = {source2} - {rbottom}
let idd = -i(vdda)
write core_op.raw vrbias idd v(inp) v(inn) v(out)

alter vcc_alone acmag=1
alter vrc_alone acmag=1
ac dec 1 1k 1meg
let ycc = -i(vcc_alone)
let yrc = -i(vrc_alone)
write core_miller.raw ycc yrc
alter vcc_alone acmag=0
alter vrc_alone acmag=0

{loads}
alterparam shift={FEEDBACK_OUT - post.REFERENCE:g}
alterparam en0=0
reset
op
let idd = -i(vdda)
write core_sleep.raw idd

* follower for the start-up and the slew: the dc path closes
alterparam lfb=1n
alterparam cfb=1f
reset
tran 2n {CORE_STOP:g}
let vrbias = {source2} - {rbottom}
write core_tran.raw vrbias v(out)
.endc
"""
    return spice.deck("lismon core: amplifier and bias for the model", signoff, circuit, control), first


def core(signoff):
    text, first = core_bench(signoff)
    spice.run(text, signoff.folder, "core")
    folder = signoff.folder

    operating = measure.read_operating_point(folder / "core_op.raw", ["vrbias", "idd", "v(inp)", "v(inn)"])
    post.check_bias(operating["vrbias"])

    # cc at 1 MHz, rc at 1 kHz
    miller = measure.read_raw(folder / "core_miller.raw", ["ycc", "yrc"])
    cc = float(np.imag(miller["ycc"][-1])) / (2 * np.pi * miller["axis"][-1])
    rc = 1 / float(np.real(miller["yrc"][0]))

    # the amplifier at each load, the first one the 3 uA operating point
    amplifiers = []
    for index in range(len(LOAD_CURRENTS)):
        post.check_bias(measure.read_operating_point(folder / f"core_op_{index}.raw", ["vrbias"])["vrbias"])
        experiments = []
        for name, injected in (("input", 0.0), ("output", 1.0)):
            data = measure.read_raw(folder / f"core_ac_{name}_{index}.raw",
                                    ["v(inp)", "v(inn)", first, "v(out)", "iload"])
            experiments.append({"vp": data["v(inp)"], "vn": data["v(inn)"], "first": data[first],
                                "out": data["v(out)"], "load": data["iload"],
                                "inject": np.full(len(data["axis"]), injected, dtype=complex)})
        amplifiers.append(two_stage(data["axis"], experiments, rc, cc))
    fitted = amplifiers[0]
    span = LOAD_CURRENTS[2] - LOAD_CURRENTS[1]
    slopes = {f"{name}_slope": (amplifiers[2][name] - amplifiers[1][name]) / span for name in ("gm2", "g2")}

    # input capacitance of inn, from the current through the 1 F coupling
    drive = measure.read_raw(folder / "core_ac_input_0.raw", ["idrive", "v(inn)"])
    middle = np.argmin(np.abs(np.log(drive["axis"] / 1e6)))
    admittance = -drive["idrive"][middle] / drive["v(inn)"][middle]
    c_inn = max(float(np.imag(admittance)) / (2 * np.pi * drive["axis"][middle]), 0.0)

    sleep = measure.read_operating_point(folder / "core_sleep.raw", ["idd"])["idd"]
    transient = measure.read_raw(folder / "core_tran.raw", ["vrbias", "v(out)"])
    time = transient["axis"]
    settled = (time > CORE_STEP - 0.5e-6) & (time < CORE_STEP - 0.05e-6)
    vrbias = float(np.mean(transient["vrbias"][settled]))
    post.check_bias(vrbias)
    tau_bias = start_time_constant(time, transient["vrbias"], CORE_ENABLE, vrbias, CORE_STEP)
    before = float(np.interp(CORE_STEP, time, transient["v(out)"]))
    rate = slew_rate(time, transient["v(out)"], CORE_STEP, before, before + CORE_STEP_SIZE)
    return {**fitted, **slopes, "c_inn": c_inn, "vos": operating["v(inn)"] - operating["v(inp)"],
            "islew": abs(rate) * fitted["cc"], "vrbias": vrbias, "tau_bias": tau_bias,
            "i_core_active": operating["idd"], "i_core_sleep": sleep}


TRIM_SOURCES = """
vrtrim5 rtrim5 0 {vdd * floor(code / 32)}
vrtrim4 rtrim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vrtrim3 rtrim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vrtrim2 rtrim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vrtrim1 rtrim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vrtrim0 rtrim0 0 {vdd * (code - 2 * floor(code / 2))}
"""


def feedback(signoff, code):
    reference = post.REFERENCE
    circuit = f"""
.param en=1 pre=0 clp=0 code={code} iin_dc={reference} out_dc={FEEDBACK_OUT}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vref vref 0 {reference}
vout out 0 dc {{out_dc}} ac 0
viin iin 0 dc {{iin_dc}} ac 0
ven enable_drive 0 {{vddd * en}}
vpreset preset_drive 0 {{vddd * pre}}
vclamp clamp_drive 0 {{vddd * clp}}
xbuf_enable enable enable_drive vddd 0 sg13g2_buf_1
xbuf_preset preset preset_drive vddd 0 sg13g2_buf_1
xbuf_clamp clamp clamp_drive vddd 0 sg13g2_buf_1
{TRIM_SOURCES}
xfb vdda 0 iin out vref enable preset clamp rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon_feedback
"""
    control = f"""
.control
set num_threads=1
alterparam code=0
reset
op
let rf = (v(out) - v(iin)) / i(viin)
write feedback_code0.raw rf

alterparam code={TOP_CODE}
reset
op
let rf = (v(out) - v(iin)) / i(viin)
write feedback_top.raw rf

alterparam code={code}
reset
op
let rf = (v(out) - v(iin)) / i(viin)
let idd = -i(vdda)
write feedback_code.raw rf idd

alter vout acmag=1
ac dec 1 100k 1meg
let yfeedback = i(viin)
let yout = -i(vout)
write feedback_ac_out.raw yfeedback yout

alter vout acmag=0
alter viin acmag=1
ac dec 1 100k 1meg
let yin = -i(viin)
write feedback_ac_iin.raw yin

alterparam iin_dc={reference - PRESET_DROP:g}
alterparam pre=1
reset
op
let rpreset = (v(vref) - v(iin)) / (-i(vref))
write feedback_preset.raw rpreset

alterparam iin_dc={reference}
alterparam out_dc={reference + CLAMP_DROP:g}
alterparam pre=0
alterparam clp=1
reset
op
let rboth = (v(out) - v(iin)) / i(viin)
write feedback_clamp.raw rboth

* asleep: taps open, park closed
alterparam out_dc={reference + PARK_DROP:g}
alterparam clp=0
alterparam en=0
reset
op
let rpark = (v(out) - v(iin)) / i(viin)
let idd = -i(vdda)
write feedback_sleep.raw rpark idd
.endc
"""
    text = spice.deck("lismon feedback network for the model", signoff, circuit, control)
    spice.run(text, signoff.folder, "feedback")
    folder = signoff.folder

    def point(name, trace):
        return measure.read_operating_point(folder / f"feedback_{name}.raw", [trace])[trace]

    rf_code0, rf_top = point("code0", "rf"), point("top", "rf")
    trimmed = measure.read_operating_point(folder / "feedback_code.raw", ["rf", "idd"])
    step = (rf_top - rf_code0) / TOP_CODE
    if not step > 0:
        raise MeasureError(f"rf does not rise with the trim code ({rf_code0:.4g} to {rf_top:.4g} ohm)")

    # capacitances at 1 MHz
    output = measure.read_raw(folder / "feedback_ac_out.raw", ["yfeedback", "yout"])
    omega = 2 * np.pi * output["axis"][-1]
    cf = float(np.imag(output["yfeedback"][-1])) / omega
    c_out = float(np.imag(output["yout"][-1] - output["yfeedback"][-1])) / omega
    into = measure.read_raw(folder / "feedback_ac_iin.raw", ["yin"])
    c_iin = float(np.imag(into["yin"][-1])) / (2 * np.pi * into["axis"][-1]) - cf
    if not cf > 0:
        raise MeasureError(f"cf = {cf:.3g} F is not positive")

    both = point("clamp", "rboth")
    r_clamp = 1 / (1 / both - 1 / trimmed["rf"])
    asleep = measure.read_operating_point(folder / "feedback_sleep.raw", ["rpark", "idd"])
    if not 0 < asleep["rpark"] < 0.1 * trimmed["rf"]:
        raise MeasureError(f"the park switch measures {asleep['rpark']:.4g} ohm asleep, not a closed switch")
    return {"rf": trimmed["rf"], "rf_step": step, "rf_code0": trimmed["rf"] - code * step, "cf": cf,
            "c_out": max(c_out, 0.0), "c_iin": max(c_iin, 0.0), "r_preset": point("preset", "rpreset"),
            "r_clamp": r_clamp, "r_park": asleep["rpark"], "i_feedback": trimmed["idd"],
            "i_feedback_sleep": asleep["idd"]}


def hold(signoff):
    circuit = f"""
.param trk0=1
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vin in 0 dc {HOLD_LEVEL} pwl(0 {HOLD_LEVEL} 2u {HOLD_LEVEL} 2.1u {post.REFERENCE}) ac 0
vtrack track_drive 0 pwl(0 {{vddd}} {HOLD_EDGE:g} {{vddd}} {HOLD_EDGE + 2e-9:g} 0)
xbuf_track track track_drive vddd 0 sg13g2_buf_1
xth vdda 0 in hold track lismon_th

* a second switch with its hold node forced, for the on-resistance
vin_force in_force 0 {HOLD_LEVEL}
vhold_force hold_force 0 {HOLD_LEVEL - 0.01:g}
xth_force vdda 0 in_force hold_force track lismon_th
"""
    control = f"""
.control
set num_threads=1
op
let rtrack = (v(in_force) - v(hold_force)) / i(vhold_force)
let idd = -i(vdda) / 2
write hold_op.raw rtrack idd

alter vin acmag=1
ac dec 1 10k 100k
let yhold = -i(vin)
write hold_ac.raw yhold

tran 5n {HOLD_STOP:g}
write hold_tran.raw v(hold)
.endc
"""
    text = spice.deck("lismon track-and-hold for the model", signoff, circuit, control)
    spice.run(text, signoff.folder, "hold")
    folder = signoff.folder
    operating = measure.read_operating_point(folder / "hold_op.raw", ["rtrack", "idd"])
    admittance = measure.read_raw(folder / "hold_ac.raw", ["yhold"])
    c_hold = float(np.imag(admittance["yhold"][0])) / (2 * np.pi * admittance["axis"][0])
    if not c_hold > 0:
        raise MeasureError(f"hold capacitance {c_hold:.3g} F is not positive")
    transient = measure.read_raw(folder / "hold_tran.raw", ["v(hold)"])
    time, level = transient["axis"], transient["v(hold)"]
    before = float(np.interp(HOLD_EDGE - 10e-9, time, level))
    after = float(np.interp(HOLD_EDGE + 0.5e-6, time, level))
    rate = (np.interp(DROOP_WINDOW[1], time, level) - np.interp(DROOP_WINDOW[0], time, level)) / (
        DROOP_WINDOW[1] - DROOP_WINDOW[0])
    return {"r_track": operating["rtrack"], "c_hold": c_hold, "q_pedestal": c_hold * (after - before),
            "i_droop": -c_hold * float(rate), "i_hold": operating["idd"]}


def wires():
    """The estimated wire loads of the top level, by net."""
    loads = {}
    for net, value in WIRE.findall(spice.top_level()):
        number = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", value)
        if not number:
            raise MeasureError(f"wire load {value} is not a number")
        loads[net] = float(number.group(1)) * SUFFIX.get(number.group(2).lower(), 1.0)
    for net in ("ota_out", "iin", "vout"):
        if net not in loads:
            raise MeasureError(f"the top level has no wire load on {net}")
    return loads


def parameters(signoff, code):
    """Every parameter of the model, from the block simulations at this corner."""
    amplifier = core(signoff)
    network = feedback(signoff, code)
    switch = hold(signoff)
    loads = wires()
    return {
        "vrbias": amplifier["vrbias"], "tau_bias": amplifier["tau_bias"],
        "gm1": amplifier["gm1"], "g1": amplifier["g1"], "c1": amplifier["c1"], "islew": amplifier["islew"],
        "vos": amplifier["vos"], "rc": amplifier["rc"], "cc": amplifier["cc"], "gm2": amplifier["gm2"],
        "g2": amplifier["g2"], "c2": amplifier["c2"], "gm2_slope": amplifier["gm2_slope"],
        "g2_slope": amplifier["g2_slope"], "i_quiescent": LOAD_CURRENTS[0],
        "c_inn": amplifier["c_inn"] + loads["iin"], "vout_quiescent": FEEDBACK_OUT,
        "rf_code0": network["rf_code0"], "rf_step": network["rf_step"], "cf": network["cf"],
        "c_iin": network["c_iin"], "c_out": network["c_out"] + loads["ota_out"],
        "r_preset": network["r_preset"], "r_clamp": network["r_clamp"], "r_park": network["r_park"],
        "r_track": switch["r_track"], "c_hold": switch["c_hold"] + loads["vout"], "i_droop": switch["i_droop"],
        "q_pedestal": switch["q_pedestal"],
        "i_active": amplifier["i_core_active"] + network["i_feedback"] + switch["i_hold"],
        "i_sleep": amplifier["i_core_sleep"] + network["i_feedback_sleep"] + switch["i_hold"],
    }


# the model in the wake bench

def model_card(values):
    return f".model lismon_fit {MODEL_NAME} " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


MODEL_RECEIVER = ("ndut vdda 0 iin vref vout enable preset clamp track rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 "
                  "ota_out bias lismon_fit")


def model_deck(signoff, code, values, sources, stop, supply=False):
    if not MODEL_IMAGE.is_file():
        raise MeasureError(f"{MODEL_IMAGE} is missing: run make model")
    fixture = spice.sequenced_fixture(signoff.folder)
    _, fixture = sequenced.receiver_first(fixture)
    names = " ".join(MODEL_TRACES)
    saves, current, written = ("i(vdda)", "let isupply = -i(vdda)", "isupply") if supply else ("", "", "")
    control = f"""
.control
pre_osdi {MODEL_IMAGE}
set num_threads=1
save {names} v(preset) v(seq_live) {saves}
tran 10n {stop:.6g}
meas tran live_peak max v(seq_live)
echo "live_seen = $&live_peak"
{current}
write model_wake.raw {names} {written}
.endc
"""
    return spice.deck("lismon model under its sequencer", signoff, MODEL_RECEIVER, model_card(values), fixture,
                      f".param code={code}", ".ic v(vout)=0 v(adc)=0", sources, control)


def model_wake(signoff, code, values):
    output = spice.run(model_deck(signoff, code, values, sequenced.wake_sources(), sequenced.STOP),
                       signoff.folder, "model_wake")
    sequenced.check_sequencer(output, signoff)
    data = measure.read_raw(signoff.folder / "model_wake.raw", MODEL_TRACES)
    high = signoff.vdd
    final = sequenced.wake_final(data, high / 2)
    cycle = sequenced.window(data, 0, sequenced.CYCLE_LENGTH)
    return final, bounded_wake_figures(cycle["axis"], cycle["v(wake)"], cycle["v(ready)"], cycle["v(vout)"], final,
                                       high)


def bounded_wake_figures(time, wake, ready, vout, final, high, band=0.005, hold_after_ready=2e-6):
    """The wake figures, or, when the output is still outside the band at the end of the window, the end of
    the window as the settling time. A held output does not move after the hold edge, so a model that has
    not settled by then would otherwise give no figure at all."""
    threshold = high / 2
    request = measure.crossing(time, wake, threshold, rising=True)
    first_ready = measure.crossing(time, ready, threshold, rising=True)
    stop = first_ready + hold_after_ready
    if stop > time[-1]:
        raise MeasureError("the record ends before the end of the settling window")
    if abs(float(np.interp(stop, time, vout)) - final) <= band * abs(final):
        return {**measure.wake_figures(time, wake, ready, vout, final, logic_high=high, band=band,
                                       hold_after_ready=hold_after_ready), "settled": 1}
    return {"wake_us": (stop - request) * 1e6, "ready_margin_us": (first_ready - stop) * 1e6,
            "settle_us": (stop - request) * 1e6, "settled": 0}


def main_bench():
    signoff = spice.Signoff()
    code = sequenced.trim(signoff)
    values = parameters(signoff, code)
    for name, value in values.items():
        print(f"model_{name} = {value:.6g}")

    final_model, figures = model_wake(signoff, code, values)
    print(f"final_v_model = {final_model:.5g}")
    print(f"settle_us_model = {figures['settle_us']:.4g}")
    print(f"wake_us_model = {figures['wake_us']:.4g}")
    print(f"ready_margin_us_model = {figures['ready_margin_us']:.4g}")
    print(f"settled_in_window_model = {figures['settled']}")

    # a transistor output that never settles gives no comparison, but the model's own figures stand
    data = sequenced.wake_data(signoff, code)
    try:
        final_transistors, cycles = sequenced.wake_cycles(signoff, data)
    except MeasureError as error:
        print(f"no transistor settling, so no settle_error_pct: {error}", file=sys.stderr)
        return
    transistors = cycles[0]["settle_us"]
    print(f"final_v_transistors = {final_transistors:.5g}")
    print(f"settle_us_transistors = {transistors:.4g}")
    print(f"settle_error_pct = {settle_error_pct(figures['settle_us'], transistors):.3g}")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m lismon.model", file=sys.stderr)
        return 2
    try:
        main_bench()
    except MeasureError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
