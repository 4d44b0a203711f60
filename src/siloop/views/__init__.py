"""Per-cell views written from the CellSpec and the generated Layout: CDL, LEF, Verilog."""
