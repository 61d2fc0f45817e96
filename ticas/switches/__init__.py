"""Input, reference and top-plate switches of the first integrator."""
