"""The demo block (divider bank) and the `make shuttle` flow: netlist, ORFS platform, sign-off, report."""
