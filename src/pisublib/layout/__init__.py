"""The cells' layout: Magic reads the kit's standard-cell GDS, netgen compares what it extracts
with a SPICE netlist, and the extracted netlists (devices and parasitic capacitances) are written
for characterisation.

tools: running Magic and netgen in a cell's run folder; magic: the two extractions (LVS style,
and with parasitics); netgen: the comparison and the reading of its report; devices: the device
lists of two netlists compared; extracted: the extract-netlists step (netlist file and record).
"""
