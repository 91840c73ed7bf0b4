"""Yolk: a SKY130 standard-cell library for clock paths."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
