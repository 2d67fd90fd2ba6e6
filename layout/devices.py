import pya

DEVICES = {
    "pmos_unit": ("pmos", {"w": "4u", "l": "0.5u", "ng": "1"}),
    "pmos_pair": ("pmos", {"w": "8u", "l": "1.5u", "ng": "1"}),
    "pmos_switch": ("pmos", {"w": "0.5u", "l": "0.3u", "ng": "1"}),
    "pmos_tail_switch": ("pmos", {"w": "1u", "l": "0.3u", "ng": "1"}),
    "pmos_source_switch": ("pmos", {"w": "10u", "l": "0.3u", "ng": "2"}),
    "pmos_small": ("pmos", {"w": "0.3u", "l": "0.5u", "ng": "1"}),
    "pmos_inject": ("pmos", {"w": "0.3u", "l": "2u", "ng": "1"}),
    "nmos_load": ("nmos", {"w": "1.25u", "l": "8u", "ng": "1"}),
    "nmos_stage": ("nmos", {"w": "20u", "l": "1u", "ng": "4"}),
    "nmos_bias": ("nmos", {"w": "4u", "l": "2u", "ng": "1"}),
    "nmos_switch": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "nmos_small": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "nmos_sink": ("nmos", {"w": "0.15u", "l": "8u", "ng": "1"}),
    "rppd_bias": ("rppd", {"w": "0.5u", "l": "14.85u", "b": "0"}),
    "rhigh_comp": ("rhigh", {"w": "0.5u", "l": "25u", "b": "0"}),
    "cmim_comp": ("cmim", {"w": "17.5u", "l": "17.5u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
}

layout = pya.Layout()
layout.dbu = 0.001
for name, (kind, params) in DEVICES.items():
    variant = layout.create_cell(kind, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"no PCell {kind}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    if name == "ntap":
        # The deck derives nBuLay from wide NWell, and the tap's own nBuLay square
        # joins it in slivers under 1 um (NBL.a), so the tap goes without it.
        cell.shapes(layout.layer(32, 0)).clear()

# keep only the flattened devices as top cells
for cell in list(layout.each_cell()):
    if cell.name not in DEVICES:
        layout.delete_cell(cell.cell_index())
layout.write("build/gds/lismon_devices.gds")
