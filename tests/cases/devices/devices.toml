# Single transistors from ticas.layout.mos, drawn by tests/test_drawn_devices.py
kind = "analog"
kit = "sky130"

[library]
cells = ["nfet_narrow", "nfet_odd", "nfet_lvt_narrow", "nfet_lvt_odd",
         "pfet_narrow", "pfet_long", "pfet_lvt_narrow", "pfet_lvt_odd"]
layout = "build/devices/{cell}.gds"
schematic = "build/devices/{cell}.spice"
