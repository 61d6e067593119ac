"""Sizing, netlisting and layout driver for the SKY130 column_buffer."""

__version__ = "0.1.0"
