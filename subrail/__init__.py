"""Bench, measurement and tester code of the subrail telemetry modulator."""
