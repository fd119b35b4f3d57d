"""RC trees: their technology, SPEF, ladders and reductions"""
