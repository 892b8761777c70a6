"""Blocks built from the primitive cells"""

NAMES = ("sb_ota",)
