"""Figures computed from simulation output"""
