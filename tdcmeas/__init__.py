"""Measurements of anktdc benches: transitions, linearity, sweep order checks."""
