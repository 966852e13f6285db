"""DC bench, extraction and holdout"""
