"""Command benches run by the sign-off tool"""
