"""Measurement code of the lambent-idac benches."""
