"""Python model of dobgain"""
