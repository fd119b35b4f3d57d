"""Wide fan-in domino gates"""
