"""Omega-Timebase measurement and trim support code."""
