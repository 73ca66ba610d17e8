"""Measurement code shared by the benches' post scripts and the trim procedure."""
