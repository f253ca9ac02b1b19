"""mpclk measurement, fitting and bench code"""
