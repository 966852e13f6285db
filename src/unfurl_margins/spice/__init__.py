"""Deck rendering, the ngspice runner and measurement"""
