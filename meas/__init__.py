"""Measurement code of the Saplow benches (product code, tested in tests/)."""
