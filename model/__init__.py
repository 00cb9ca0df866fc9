"""Charge-balance model of the stimulator channel."""
