"""Square-law cross-check"""
