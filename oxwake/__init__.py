"""Oxwake wake-up receiver: design scripts."""
