"""Writes the .sch and .sym of each cell that still has a device table (schematic/CELL.py)."""
import importlib
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = ["reference"]

sys.path.insert(0, HERE)
for name in sys.argv[1:] or CELLS:
    importlib.import_module(name).build().write(HERE)
