# ============================================================================
# __init__.py              subrail bench and measurement package
# ============================================================================
"""Bench, measurement and tester code of the subrail telemetry modulator."""
