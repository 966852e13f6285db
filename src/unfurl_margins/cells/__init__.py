"""Cell catalogue and own netlists"""
