"""Cell and library groups"""
