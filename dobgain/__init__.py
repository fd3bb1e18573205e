"""dobgain measurements and models"""
