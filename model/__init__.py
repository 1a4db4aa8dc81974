"""Wanvgm model and the tables made from it."""
