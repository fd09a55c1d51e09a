"""Measurements for the kitad benches."""
