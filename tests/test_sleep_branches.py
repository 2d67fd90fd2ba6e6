import pytest

from characterisation import sleep_branches
from lismon.measure import MeasureError

NETLIST = """
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends sg13g2_inv_1
.subckt lismon_core vdda vssa inp inn out enable
X0 xota_outsource xota_enable_b vdda vdda sg13_lv_pmos w=5u l=0.3u
X1 vdda xbias_enable_b xbias_psource2 vdda sg13_lv_pmos w=0.5u l=0.3u
X2 vdda enable vbp vdda sg13_lv_pmos w=0.3u l=0.5u
X3 out first vssa vssa sg13_lv_nmos w=20u l=1u
.ends lismon_core
.subckt lismon_feedback vdda vssa iin out vref enable preset clamp rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
xheader rail enable_n vdda vdda sg13_lv_pmos w=1u l=1u ; long
.ends lismon_feedback
.subckt lismon_th vdda vssa in hold track
xinvert track_n track vdda vssa sg13g2_inv_1
xnmos in track hold vssa sg13_lv_nmos w=3u l=0.13u
.ends lismon_th
"""


def found():
    return sleep_branches.probes(sleep_branches.subcircuits(NETLIST))


def test_probes_take_only_vdda_terminals():
    probes = {probe["name"]: probe for probe in found()}
    assert set(probes) == {"n.xcore.x0.nsg13_lv_pmos", "n.xcore.x1.nsg13_lv_pmos", "n.xcore.x2.nsg13_lv_pmos",
                           "n.xfb.xheader.nsg13_lv_pmos", "n.xth.xinvert.xp0.nsg13_lv_pmos"}
    assert probes["n.xcore.x0.nsg13_lv_pmos"]["terminals"] == ["s", "b"]
    assert probes["n.xcore.x1.nsg13_lv_pmos"]["terminals"] == ["d", "b"]
    assert probes["n.xth.xinvert.xp0.nsg13_lv_pmos"]["terminals"] == ["s", "b"]


def test_branches_follow_the_extracted_net_names():
    branches = {probe["name"]: probe["branch"] for probe in found()}
    assert branches["n.xcore.x0.nsg13_lv_pmos"] == "ota"
    assert branches["n.xcore.x1.nsg13_lv_pmos"] == "bias"
    assert branches["n.xcore.x2.nsg13_lv_pmos"] == "core, shared nets"
    assert branches["n.xth.xinvert.xp0.nsg13_lv_pmos"] == "th"


def test_reversed_pmos_swaps_drain_and_source():
    probes = found()
    index = next(i for i, probe in enumerate(probes) if probe["name"] == "n.xcore.x1.nsg13_lv_pmos")
    lines = [f"device {i} 0 0 0 0 1" for i in range(len(probes))]

    # drain on vdda, run reversed: the model's source current is the drawn drain's
    lines[index] = f"device {index} -1e-12 0 -3e-9 -1e-9 -1"
    sleep_branches.device_currents("\n".join(lines), probes)
    assert probes[index]["na"] == pytest.approx(4.0)

    lines[index] = f"device {index} -3e-9 0 -1e-12 -1e-9 1"
    sleep_branches.device_currents("\n".join(lines), probes)
    assert probes[index]["na"] == pytest.approx(4.0)

    lines[index] = f"device {index} -3e-9 0 -1e-12 -1e-9 -1"
    sleep_branches.device_currents("\n".join(lines), probes)
    assert probes[index]["na"] == pytest.approx(1.001)


def test_missing_or_garbled_device_line_fails():
    probes = found()
    with pytest.raises(MeasureError):
        sleep_branches.device_currents("device 0 0 0 0 0 1", probes)
    lines = [f"device {i} 0 0 0 0 1" for i in range(len(probes))]
    lines[1] = "device 1 0 nan? 0 0 1"
    with pytest.raises(MeasureError):
        sleep_branches.device_currents("\n".join(lines), probes)
