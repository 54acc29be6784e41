# ============================================================================
# __init__.py    kondor measurement package
# ============================================================================
"""Measurements and rules used by the kondor-buffer benches."""
