"""Behavioural and linear models of the FUKAL loop."""
