"""Transient bench"""
