"""Layout checks of the built cells"""
