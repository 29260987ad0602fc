"""Switched-capacitor filter sizing on SKY130."""

__version__ = "0.1.0"
