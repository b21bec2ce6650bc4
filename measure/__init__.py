# ============================================================================
# measure   figures from ratiosteer bench records
# ============================================================================
"""Measurement scripts for the DAC benches and the extracted slice.

Each of glitch, settling, linearity, levels and wiring runs as
``python3 -m measure.NAME ARGS`` from the project's root and prints its
figures as ``name = number`` lines, or a message on stderr and a non-zero
exit on any bad input.
"""
