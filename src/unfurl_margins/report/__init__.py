"""Cell reports and the run summary"""
