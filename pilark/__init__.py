"""Pilark: models, benches and measurements of a 32 Gb/s PAM4 receive slice on ASAP7."""
