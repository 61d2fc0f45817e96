"""TICAS: sizing, netlists and layouts of a 5-bit delta-sigma modulator on SKY130."""
