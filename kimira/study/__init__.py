"""Sizing studies of the mirror adder"""
