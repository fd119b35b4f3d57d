"""Whole timed paths"""
