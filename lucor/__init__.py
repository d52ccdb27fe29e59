"""Measurements and bench commands of the LUCOR receive slice."""
