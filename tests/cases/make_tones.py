"""Writes tones.txt: an ngspice wrdata file of a known tone sum at out and a 2 GHz ring node."""
import pathlib

import numpy as np

time = np.linspace(0, 6 / 2e9, 1201)
out = 0.6 + 0.02 * np.sin(2 * np.pi * 2e9 * time + 0.4) + 0.005 * np.sin(2 * np.pi * 4e9 * time) + 0.1 * np.sin(2 * np.pi * 6e9 * time + 1.0)
ring = 0.3 * np.sin(2 * np.pi * 2e9 * time)
rows = np.column_stack([time, out, time, ring])
np.savetxt(pathlib.Path(__file__).with_name("tones.txt"), rows, fmt="%.9e")
