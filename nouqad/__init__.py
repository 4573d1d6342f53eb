"""Nouqad quadrature oscillator tools."""
