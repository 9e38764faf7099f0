"""Prolinea measurement code and system model."""
