"""Pislew measurement and characterisation code."""
