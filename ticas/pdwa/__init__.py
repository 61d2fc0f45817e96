"""Pseudo DWA selection logic: leaf cells, block description, netlist, sizing and bench helpers."""
