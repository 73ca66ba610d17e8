"""Production trim of the anti-alias corner: measure, search, run."""
