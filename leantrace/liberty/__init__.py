"""Liberty at hot corners"""
