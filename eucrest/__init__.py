"""Eucrest: analog layout primitives drawn from the kits' own rules."""
