"""RC wires"""
