# Kit devices of the LNA core
import os
import pya

DEVICES = [
    ("npn_nx10", "npn13G2", {"Nx": 10}),
    ("npn_nx1", "npn13G2", {"Nx": 1}),
    ("rppd_l14p3", "rppd", {"w": "0.5u", "l": "14.3u"}),
    ("rhigh_l30p3", "rhigh", {"w": "0.5u", "l": "30.3u"}),
    ("rsil_w4_l10p17", "rsil", {"w": "4u", "l": "10.17u"}),
    ("rsil_w2_l34p77", "rsil", {"w": "2u", "l": "34.77u"}),
    ("rsil_w2_l3", "rsil", {"w": "2u", "l": "3u"}),
    ("rsil_w0p5_l9p07", "rsil", {"w": "0.5u", "l": "9.07u"}),
    ("cmim_18p2", "cmim", {"w": "18.2u", "l": "18.2u"}),
    ("cmim_21p5", "cmim", {"w": "21.5u", "l": "21.5u"}),
    ("cmim_22p3", "cmim", {"w": "22.3u", "l": "22.3u"}),
    ("cmim_22", "cmim", {"w": "22u", "l": "22u"}),
    ("cmim_25p8", "cmim", {"w": "25.8u", "l": "25.8u"}),
    ("cmim_36p5", "cmim", {"w": "36.5u", "l": "36.5u"}),
    ("cmim_36p5x73", "cmim", {"w": "36.5u", "l": "73u"}),
    ("cmim_44p7", "cmim", {"w": "44.7u", "l": "44.7u"}),
    ("cmim_57p7", "cmim", {"w": "57.7u", "l": "57.7u"}),
    ("rppd_l72p86", "rppd", {"w": "0.5u", "l": "72.86u"}),
    ("rppd_w2_l13p6", "rppd", {"w": "2u", "l": "13.6u"}),
    ("rppd_w2_l6p9", "rppd", {"w": "2u", "l": "6.9u"}),
    ("rppd_w1_l13p6", "rppd", {"w": "1u", "l": "13.6u"}),
    ("rppd_w1_l6p9", "rppd", {"w": "1u", "l": "6.9u"}),
    ("rhigh_l50p6", "rhigh", {"w": "0.5u", "l": "50.6u"}),
    ("rhigh_l67p5", "rhigh", {"w": "0.5u", "l": "67.5u"}),
    ("rhigh_l72p9", "rhigh", {"w": "0.5u", "l": "72.9u"}),
    ("rhigh_l67p1", "rhigh", {"w": "0.5u", "l": "67.1u"}),
    ("rsil_w1_l57p85", "rsil", {"w": "1u", "l": "57.85u"}),
    ("cmim_10", "cmim", {"w": "10u", "l": "10u"}),
    ("cmim_26", "cmim", {"w": "26u", "l": "26u"}),
    ("cmim_40p8", "cmim", {"w": "40.8u", "l": "40.8u"}),
    ("cmim_51p6", "cmim", {"w": "51.6u", "l": "51.6u"}),
    ("pmos_w20_l1_ng4", "pmosHV", {"w": "20u", "l": "1u", "ng": "4"}),
    ("pmos_w80_l0p5_ng16", "pmosHV", {"w": "80u", "l": "0.5u", "ng": "16"}),
    ("pmos_w10_l0p4_ng2", "pmosHV", {"w": "10u", "l": "0.4u", "ng": "2"}),
    ("pmos_w40_l0p4_ng8", "pmosHV", {"w": "40u", "l": "0.4u", "ng": "8"}),
    ("pmos_w4_l0p4", "pmosHV", {"w": "4u", "l": "0.4u", "ng": "1"}),
    ("pmos_w2_l0p4", "pmosHV", {"w": "2u", "l": "0.4u", "ng": "1"}),
    ("pmos_w1_l0p4", "pmosHV", {"w": "1u", "l": "0.4u", "ng": "1"}),
    ("nmos_w0p3_l20", "nmosHV", {"w": "0.3u", "l": "20u", "ng": "1"}),
    ("nmos_w2_l0p45", "nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    ("nmos_w1_l0p45", "nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
    ("ptap", "ptap1", {"w": "1u", "l": "1u"}),
    ("ntap", "ntap1", {"w": "1u", "l": "1u"}),
]

# Write each variant as a static cell of its own name
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
for name, pcell, values in DEVICES:
    proxy = layout.create_cell(pcell, "SG13_dev", {key: (value if isinstance(value, int) else str(value)) for key, value in values.items()})
    if proxy is None:
        raise SystemExit(f"no PCell {pcell}")
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(proxy.cell_index(), pya.Trans()))
    holder.flatten(True)
    print(f"device {name}: {holder.dbbox()}")

for cell in [cell for cell in layout.each_cell() if cell.is_proxy()]:
    layout.delete_cell(cell.cell_index())

options = pya.SaveLayoutOptions()
options.write_context_info = False
target = os.environ.get("DEVICES_GDS", "build/layout/devices.gds")
layout.write(target, options)
print(f"wrote {target}")
