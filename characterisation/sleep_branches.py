"""Receiver's vdda current in Sleep, split by block and by device, at the production trim's code."""

import re
import sys

from lismon import sequenced, spice
from lismon.measure import MeasureError

BLOCKS = [
    ("core", "xcore vdda_core 0 vref iin ota_out enable lismon_core"),
    ("feedback", "xfb vdda_feedback 0 iin ota_out vref enable preset clamp rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 "
                 "rtrim0 lismon_feedback"),
    ("th", "xth vdda_th 0 ota_out vout track lismon_th"),
]

TERMINALS = "dgsb"
TRANSISTORS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
SHOWN = 12

SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def subcircuits(text):
    """Each subcircuit's ports and its instance lines, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in joined.splitlines():
        match = SUBCIRCUIT.match(line)
        if match:
            name = match.group(1).lower()
            ports = [port for port in match.group(2).split() if "=" not in port]
            found[name] = (ports, [])
        elif line.lower().startswith(".ends"):
            name = None
        elif name and line[:1].lower() == "x":
            found[name][1].append(line.split(";")[0].split())
    return found


def transistors(library, cell, path, nets):
    """Every transistor below one instance, as its ngspice name, its type and its four nets."""
    ports, lines = library[cell]
    for words in lines:
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].lower()
        mapped = [nets.get(node.lower(), f"{path}.{node.lower()}") for node in nodes[:-1]]
        instance = f"{path}.{words[0].lower()}"
        if model in TRANSISTORS:
            size = " ".join(word for word in words if word.lower().startswith(("w=", "l=")))
            yield f"n.{instance}.n{model}", model, mapped, size
        elif model in library:
            inner = dict(zip((port.lower() for port in library[model][0]), mapped))
            yield from transistors(library, model, instance, inner)


def branch(instance, nets):
    """The part of the core that a device belongs to: the schematic's instance, or the extracted net prefix."""
    for part in ("xbias", "xota"):
        if f".{part}." in instance or any(net.split(".")[-1].startswith(f"{part}_") for net in nets):
            return part[1:]
    return "core, shared nets"


def probes(library):
    """The vdda terminals of every transistor, with the sign that makes a current drawn from vdda positive."""
    found = []
    for block, line in BLOCKS:
        words = line.split()
        cell = words[-1]
        nets = dict(zip((port.lower() for port in library[cell][0]), words[1:-1]))
        supply = f"vdda_{block}"
        for name, model, mapped, size in transistors(library, cell, words[0], nets):
            terminals = [TERMINALS[index] for index, net in enumerate(mapped) if net == supply]
            if terminals:
                found.append({"block": block, "name": name, "sign": TRANSISTORS[model], "terminals": terminals,
                              "nets": mapped, "size": size, "model": model,
                              "branch": block if block != "core" else branch(name, mapped)})
    return found


def sleep_deck(signoff, code, found):
    lets = []
    for index, probe in enumerate(found):
        for name in ("ide", "ige", "ise", "ibe", "sdint"):
            lets.append(f"let device{index}_{name} = @{probe['name']}[{name}]")
        values = " ".join(f"$&device{index}_{name}" for name in ("ide", "ige", "ise", "ibe", "sdint"))
        lets.append(f'echo "device {index} {values}"')
    senses = "\n".join(f"vsense_{block} vdda vdda_{block} 0" for block, _ in BLOCKS)
    instances = "\n".join(line for _, line in BLOCKS)
    wires = "xcw_ota ota_out 0 cparasitic c=20f\nxcw_iin iin 0 cparasitic c=15f\nxcw_vout vout 0 cparasitic c=10f"
    body = "\n".join(lets)

    # Sleep from time 0: the operating point is the state after the rails have decayed
    control = f"""
.control
set num_threads=1
alterparam code={code}
alterparam en0=0
alterparam en=0
alterparam pre=1
alterparam clp=0
alterparam trk=0
reset
save i(vdda) i(vsense_core) i(vsense_feedback) i(vsense_th) v(ota_out) v(enable) v(preset) v(track)
tran 10n 3u
meas tran vdda_a avg i(vdda) from=1u to=3u
meas tran core_a avg i(vsense_core) from=1u to=3u
meas tran feedback_a avg i(vsense_feedback) from=1u to=3u
meas tran th_a avg i(vsense_th) from=1u to=3u
meas tran enable_v find v(enable) at=3u
meas tran preset_v find v(preset) at=3u
meas tran track_v find v(track) at=3u
let sleep_vdda_na = -vdda_a * 1e9
let sleep_core_na = core_a * 1e9
let sleep_feedback_na = feedback_a * 1e9
let sleep_th_na = th_a * 1e9
echo "sleep_vdda_na = $&sleep_vdda_na"
echo "sleep_core_na = $&sleep_core_na"
echo "sleep_feedback_na = $&sleep_feedback_na"
echo "sleep_th_na = $&sleep_th_na"
echo "sleep_enable_v = $&enable_v"
echo "sleep_preset_v = $&preset_v"
echo "sleep_track_v = $&track_v"

* device terminals from the operating point of the same state
op
let op_vdda_na = -i(vdda) * 1e9
echo "op_vdda_na = $&op_vdda_na"
{body}
.endc
"""
    return spice.deck("lismon vdda current asleep by block and device", signoff, sequenced.static_fixture(),
                      senses, instances, wires, control)


def device_currents(output, found):
    """Each probe's current drawn from vdda in nA, from the terminal currents that the deck printed."""
    for index, probe in enumerate(found):
        match = re.search(rf"^device {index} (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", output, re.MULTILINE)
        if not match:
            raise MeasureError(f"the deck printed no current for {probe['name']}")
        try:
            drain, gate, source, bulk, orientation = (float(value) for value in match.groups())
        except ValueError as error:
            raise MeasureError(f"unreadable current for {probe['name']}: {error}") from error

        # the model reports its currents with drain and source swapped when it runs reversed
        if orientation < 0:
            drain, source = source, drain
        current = {"d": drain, "g": gate, "s": source, "b": bulk}
        probe["na"] = probe["sign"] * sum(current[terminal] for terminal in probe["terminals"]) * 1e9


def main_bench():
    signoff = spice.Signoff()
    code = sequenced.trim(signoff)
    library = subcircuits(signoff.netlist + "\n" + spice.kit_cells(signoff.netlist))
    found = probes(library)
    output = spice.run(sleep_deck(signoff, code, found), signoff.folder, "sleep")

    figures = {name: spice.printed(output, name) for name in
               ("sleep_vdda_na", "sleep_core_na", "sleep_feedback_na", "sleep_th_na", "op_vdda_na",
                "sleep_enable_v", "sleep_preset_v", "sleep_track_v")}
    if figures["sleep_enable_v"] > 0.1 or figures["sleep_track_v"] > 0.1 or figures["sleep_preset_v"] < signoff.vdd - 0.1:
        raise MeasureError("the controls are not at their Sleep values")
    device_currents(output, found)

    branches = {}
    for probe in found:
        branches[probe["branch"]] = branches.get(probe["branch"], 0.0) + probe["na"]
    total = sum(branches.values())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"sleep_code = {code}")
    print(f"sleep_device_sum_na = {total:.4g}")
    for name, value in sorted(branches.items(), key=lambda item: -item[1]):
        label = re.sub(r"\W+", "_", name)
        print(f"sleep_branch_{label}_na = {value:.4g}")
    for probe in sorted(found, key=lambda item: -item["na"])[:SHOWN]:
        print(f"device {probe['name']} {probe['model']} {probe['size']} nets {' '.join(probe['nets'])}: "
              f"{probe['na']:.3f} nA")

    # the devices must account for what the sense sources measured
    if abs(total - figures["op_vdda_na"]) > 0.05 * abs(figures["op_vdda_na"]) + 0.05:
        raise MeasureError(f"the devices sum to {total:.3f} nA against {figures['op_vdda_na']:.3f} nA at vdda")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m characterisation.sleep_branches", file=sys.stderr)
        return 2
    try:
        main_bench()
    except MeasureError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
