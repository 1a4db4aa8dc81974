"""Measurements on Wanvgm bench waveforms that a meas line cannot make."""
