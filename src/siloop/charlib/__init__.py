"""`siloop lib`: Liberty characterisation from our own ngspice runs on Magic R+C extractions (every capacitor once).

One engine for every cell: a cell is a netlist plus a function description (`model.CellModel`),
whether it comes from our catalogue (`model.from_spec`) or from the kit (`kit_cells`).
"""
