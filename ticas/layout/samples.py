"""Single transistors of the device generator, one of each kind and shape, signed off as cells."""

from pathlib import Path

from .. import kit
from . import mos

# cell: model, total width and length (um), fingers
SAMPLES = {
    "nfet_narrow": ("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1),
    "nfet_odd": ("sky130_fd_pr__nfet_01v8", 3.0, 1.0, 3),
    "nfet_lvt_narrow": ("sky130_fd_pr__nfet_01v8_lvt", 0.5, 0.15, 1),
    "nfet_lvt_odd": ("sky130_fd_pr__nfet_01v8_lvt", 12.0, 0.35, 5),
    "pfet_narrow": ("sky130_fd_pr__pfet_01v8", 0.42, 0.18, 1),
    "pfet_long": ("sky130_fd_pr__pfet_01v8", 8.0, 1.0, 4),
    "pfet_lvt_narrow": ("sky130_fd_pr__pfet_01v8_lvt", 0.5, 0.35, 1),
    "pfet_lvt_odd": ("sky130_fd_pr__pfet_01v8_lvt", 6.0, 1.0, 3),
}


def write(gds_folder, cells_folder):
    """Each sample's GDS and schematic; returns the GDS paths."""
    layer_map = kit.layers()
    written = []
    for name, (model, width, length, fingers) in SAMPLES.items():
        library, netlist = mos.single(model, width, length, fingers, layer_map, name)
        for folder in (gds_folder, cells_folder):
            Path(folder).mkdir(parents=True, exist_ok=True)
        path = Path(gds_folder) / f"{name}.gds"
        library.write_gds(str(path))
        (Path(cells_folder) / f"{name}.spice").write_text(netlist)
        written.append(path)
    return written
