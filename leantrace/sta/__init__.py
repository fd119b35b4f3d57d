"""OpenSTA runs and the kit Liberty"""
