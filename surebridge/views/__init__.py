"""SPICE and xschem views, the datasheet's limit tables and charts"""
