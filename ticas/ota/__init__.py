"""First-integrator OTA: requirements from the loop, topologies, sizing search and netlist."""
