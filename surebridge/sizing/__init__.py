"""Device sizing from the kit's models"""
