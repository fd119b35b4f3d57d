"""Driver models"""
