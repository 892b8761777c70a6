"""SPICE, xschem and LEF views"""
